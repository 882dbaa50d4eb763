module pair(a, y);
  input [1:0] a;
  output y;
  wire _0_;
  wire _3_;
  sky130_fd_sc_hd__nand2_1 _1_ (.A(a[0]), .B(a[1]), .Y(_0_));
  sky130_fd_sc_hd__inv_1 _2_ (.A(_0_), .Y(_3_));
  assign y = _3_;
endmodule
