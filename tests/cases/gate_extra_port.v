/* two cells and a bus port */
module pair(a, en, y);
  input [1:0] a;
  wire [1:0] a;
  input en;
  output y;
  wire y;
  wire _0_;
  sky130_fd_sc_hd__nand2_1 _1_ (
    .A(a[0]),
    .B(a[1]),
    .Y(_0_)
  );
  sky130_fd_sc_hd__inv_1 _2_ (
    .A(_0_),
    .Y(y)
  );
endmodule
