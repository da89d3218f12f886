library ("sky130hd_tt") {
  time_unit : "1ns";
  cell ("sky130_fd_sc_hd__a21oi_1") {
    area : 5.0048;
  }
  cell ("sky130_fd_sc_hd__clkinv_8") {
    area : 16.2656;
  }
  cell ("sky130_fd_sc_hd__nand2_1") {
    area : 3.7536;
  }
}
