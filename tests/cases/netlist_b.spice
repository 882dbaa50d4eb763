** the same circuit with other names, order, parameter order and number format
XMswitch out gate cm vss sky130_fd_pr__nfet_01v8_lvt W=30.0 L=150m nf=6
+ ad=4.35 as=5.80 pd=31.74 ps=42.32 m=1 mult=1
XRunit[2] out mid vss sky130_fd_pr__res_high_po L=7.48 W=1.410 m=1 mult=1 ; upper unit
XRunit[1] mid in vss sky130_fd_pr__res_high_po mult=1 m=1 W=1.41e0
+ L=7.48
.end
