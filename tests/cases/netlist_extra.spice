** one unit more than netlist_a.spice
XR1 mid in vss sky130_fd_pr__res_high_po W=1.41 L=7.48 mult=1 m=1
XR2 out mid vss sky130_fd_pr__res_high_po W=1.41 L=7.48 mult=1 m=1
XR3 out mid vss sky130_fd_pr__res_high_po W=1.41 L=7.48 mult=1 m=1
XM1 out gate cm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=30 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
+ mult=1 m=1
.end
