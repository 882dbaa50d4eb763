* switch on q with unit groups at 3 and 1 Ohm, main units and a trim unit on x at 3 and 1 Ohm
.subckt worst vss
Rw0 q__n0 q__n1 3
Rw1 q__n0 q__n2 1
X0 q__n0 g q2 vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=1 l=0.15
X1 q__n1 a vss sky130_fd_pr__res_high_po_1p41 l=7.48
X2 q__n2 c vss sky130_fd_pr__res_high_po_1p41 l=7.48
Rw2 x__n0 x__n1 3
Rw3 x__n0 x__n2 1
X3 x__n0 h x2 vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=1 l=0.15
X4 x__n1 b vss sky130_fd_pr__res_high_po_1p41 l=7.48
X5 x__n1 b vss sky130_fd_pr__res_high_po_1p41 l=7.48
X6 x__n2 t vss sky130_fd_pr__res_high_po_1p41 l=7.48
X7 x__n0 m sky130_fd_pr__cap_mim_m3_1 l=10 w=10
.ends worst
