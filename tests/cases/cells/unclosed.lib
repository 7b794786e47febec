library (unclosed) {
  time_unit : "1ns";
  cell ("sky130_fd_sc_hd__xor2_1") {
    pin (A) {
      direction : input;
