* two 1 Ohm segments in series on s and in parallel on p, one unit between them
.subckt pair s p vss
Rw0 s s__n0 1
Rw1 s__n0 s__n1 1.0
Rw2 p p__n0 1
Rw3 p p__n0 0.001k
X0 s__n1 p__n0 vss sky130_fd_pr__res_high_po_1p41
+ l=7.48
Cw0 s__n0 p__n0 2.5e-16
.ends pair
