* the port of a is cut from its unit
.subckt unjoined a vss
Rw0 a__n0 a__n1 1
X0 a__n1 b vss sky130_fd_pr__res_high_po_1p41 l=7.48
Cw0 a vss 1e-16
.ends unjoined
