** a node after the parameters
XR1 mid in vss sky130_fd_pr__res_high_po W=1.41 L=7.48 mult=1 m=1
XR2 out W=1.41 mid vss sky130_fd_pr__res_high_po
+ L=7.48 mult=1 m=1
.end
