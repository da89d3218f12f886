module adder4_mux (
    input  wire [3:0] a,
    input  wire [3:0] b,
    input  wire       carry_in,
    input  wire       select,
    output wire [3:0] result,
    output wire       carry_out
);

  wire [4:0] total = a + b + carry_in;

  assign result    = select ? total[3:0] : a;
  assign carry_out = total[4];

endmodule
