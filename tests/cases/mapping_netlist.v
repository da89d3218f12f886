/* a mapped netlist as write_verilog -noattr -noexpr gives it, for the mapping check's tests */

module adder4_mux(a, b, carry_in, select, result, carry_out);
  input [3:0] a;
  wire [3:0] a;
  input [3:0] b;
  wire [3:0] b;
  input carry_in;
  wire carry_in;
  input select;
  wire select;
  output [3:0] result;
  wire [3:0] result;
  output carry_out;
  wire carry_out;
  wire _0_;
  wire _1_;
  wire _2_;
  sky130_fd_sc_hd__clkinv_8 _4_ (
    .A(select),
    .Y(_0_)
  );
  sky130_fd_sc_hd__nand2_1 _5_ (
    .A(a[0]),
    .B(b[0]),
    .Y(_1_)
  );
  sky130_fd_sc_hd__nand2_1 _6_ (
    .A(_1_),
    .B(carry_in),
    .Y(_2_)
  );
  sky130_fd_sc_hd__a21oi_1 _7_ (
    .A1(_0_),
    .A2(a[0]),
    .B1(_2_),
    .Y(result[0])
  );
  assign result[3:1] = { a[3], 2'h0 };
  assign carry_out = _2_;
endmodule
