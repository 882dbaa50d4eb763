* a wiring resistor without its value
.subckt garbled a vss
Rw0 a a__n0 1
Rw1 a__n0 a__n1
X0 a__n1 b vss sky130_fd_pr__res_high_po_1p41 l=7.48
.ends garbled
