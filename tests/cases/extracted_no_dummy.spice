* extraction with nothing shorted
.subckt cell vdd vss in out
X0 in out vss sky130_fd_pr__res_high_po_1p41 l=7.48
Cw0 in out 1.5e-16
.ends cell
