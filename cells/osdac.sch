v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -150 -200 0 -200 {}
N 0 -270 0 -240 {}
N 0 -240 0 -200 {}
N 0 -240 60 -240 {}
N 60 -300 60 -240 {}
N 40 -300 60 -300 {}
N 60 -300 260 -300 {}
N 300 -270 300 -240 {}
N 300 -240 300 -220 {}
N 200 -220 300 -220 {}
N 300 -220 400 -220 {}
N 200 -120 200 0 {}
N 200 0 200 60 {}
N 200 60 200 120 {}
N 400 -120 400 -10 {}
N 400 -10 400 0 {}
N 400 0 400 120 {}
N 200 -220 200 -180 {}
N 400 -220 400 -180 {}
N 100 -150 160 -150 {}
N 200 60 260 60 {}
N 260 60 260 150 {}
N 240 150 260 150 {}
N 260 150 360 150 {}
N 400 -10 560 -10 {}
N 560 -10 560 30 {}
N 700 -270 700 -240 {}
N 700 -240 700 -155 {}
N 700 -155 700 -40 {}
N 560 -10 660 -10 {}
N 700 -240 760 -240 {}
N 760 -300 760 -240 {}
N 700 20 700 50 {}
N 700 110 700 140 {}
N 700 200 700 230 {}
N 950 -270 950 -75 {}
N 950 -75 950 90 {}
N 950 90 950 120 {}
N 740 -300 760 -300 {}
N 760 -300 910 -300 {}
N 950 90 1010 90 {}
N 1010 90 1010 150 {}
N 990 150 1010 150 {}
N 1010 150 1010 220 {}
N 1150 -270 1150 -200 {}
N 1400 -20 1400 50 {}
N 1400 50 1400 120 {}
N 1400 -200 1400 -80 {}
N 1300 -50 1360 -50 {}
N 1360 150 1360 220 {}
N 1650 -20 1650 50 {}
N 1650 50 1650 120 {}
N 1650 -200 1650 -80 {}
N 1550 -50 1610 -50 {}
N 1610 150 1610 220 {}
N 1900 -20 1900 50 {}
N 1900 50 1900 120 {}
N 1900 -200 1900 -80 {}
N 1800 -50 1860 -50 {}
N 1860 150 1860 220 {}
N 2150 -20 2150 50 {}
N 2150 50 2150 120 {}
N 2150 -200 2150 -80 {}
N 2050 -50 2110 -50 {}
N 2110 150 2110 220 {}
N 2400 -20 2400 50 {}
N 2400 50 2400 120 {}
N 2400 -200 2400 -80 {}
N 2300 -50 2360 -50 {}
N 2360 150 2360 220 {}
N 1010 220 1360 220 {}
N 1360 220 1610 220 {}
N 1610 220 1860 220 {}
N 1860 220 2110 220 {}
N 2110 220 2360 220 {}
N 1150 -200 1400 -200 {}
N 1400 -200 1650 -200 {}
N 1650 -200 1900 -200 {}
N 1900 -200 2150 -200 {}
N 2150 -200 2400 -200 {}
N 2400 -200 2550 -200 {}
C {iopin.sym} -300 -500 0 1 {name=p1 lab=vdd}
C {iopin.sym} -300 -470 0 1 {name=p2 lab=vss}
T {replica loop} -100 -440 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet3_01v8.sym} 20 -300 0 1 {name=Mib
L=1
W=8
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
body=vdd
model=pfet_01v8
spiceprefix=X
}
T {10 uA reference diode} -20 -360 0 1 0.2 0.2 {}
C {vdd.sym} 0 -330 0 0 {name=l1 lab=vdd global=false}
C {iopin.sym} -150 -200 0 1 {name=p10 lab=ib}
C {sky130_fd_pr/pfet3_01v8.sym} 280 -300 0 0 {name=Mtail
L=1
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
body=vdd
model=pfet_01v8
spiceprefix=X
}
T {2.5 uA tail} 315 -255 0 0 0.2 0.2 {}
C {vdd.sym} 300 -330 0 0 {name=l2 lab=vdd global=false}
C {lab_wire.sym} 300 -240 0 0 {name=l3 sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 180 -150 0 0 {name=Ma
L=1
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
body=vdd
model=pfet_01v8_lvt
spiceprefix=X
}
T {reference side, low input common mode} 30 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 220 150 0 1 {name=Mla
L=2
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
body=vss
model=nfet_01v8
spiceprefix=X
}
T {mirror load} 185 195 0 1 0.2 0.2 {}
C {lab_wire.sym} 200 0 0 0 {name=l4 sig_type=std_logic lab=da}
C {gnd.sym} 200 180 0 0 {name=l5 lab=vss global=false}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 420 -150 0 1 {name=Mb
L=1
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
body=vdd
model=pfet_01v8_lvt
spiceprefix=X
}
T {replica side} 560 -200 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 380 150 0 0 {name=Mlb
L=2
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
body=vss
model=nfet_01v8
spiceprefix=X
}
T {mirror load} 415 195 0 0 0.2 0.2 {}
C {lab_wire.sym} 400 0 0 0 {name=l6 sig_type=std_logic lab=g}
C {gnd.sym} 400 180 0 0 {name=l7 lab=vss global=false}
C {iopin.sym} 100 -150 0 1 {name=p3 lab=cm}
C {lab_pin.sym} 440 -150 0 1 {name=l8 sig_type=std_logic lab=x}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 60 0 0 {name=Cg model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
T {dominant pole of the replica loop} 575 100 0 0 0.2 0.2 {}
C {gnd.sym} 560 90 0 0 {name=l9 lab=vss global=false}
C {sky130_fd_pr/pfet3_01v8.sym} 720 -300 0 1 {name=Mpd[16:1]
L=2
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
body=vdd
model=pfet_01v8
spiceprefix=X
}
T {replica current, 16 units} 640 -360 0 1 0.2 0.2 {}
C {vdd.sym} 700 -330 0 0 {name=l10 lab=vdd global=false}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 680 -10 0 0 {name=Mn
L=0.5
W=10
nf=1
mult=1
ad=2.9
pd=20.58
as=2.9
ps=20.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
body=vss
model=nfet_01v8_lvt
spiceprefix=X
}
T {puts v(cm) on the replica} 715 35 0 0 0.2 0.2 {}
C {lab_wire.sym} 700 -155 0 0 {name=l11 sig_type=std_logic lab=pd}
C {lab_wire.sym} 700 50 0 0 {name=l12 sig_type=std_logic lab=x}
C {sky130_fd_pr/res_high_po.sym} 700 170 0 0 {name=Rrep[32:1]
W=1.41
L=9.214
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 680 170 0 0 {name=l13 sig_type=std_logic lab=vss}
T {feedback unit} 720 195 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 110 0 1 {name=l14 sig_type=std_logic lab=r[31..1],x}
C {lab_pin.sym} 700 230 0 1 {name=l15 sig_type=std_logic lab=vss,r[31..1]}
T {current dac} 950 -440 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet3_01v8.sym} 930 -300 0 0 {name=Mpc[4:1]
L=2
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
body=vdd
model=pfet_01v8
spiceprefix=X
}
T {4 units to the sink reference} 965 -255 0 0 0.2 0.2 {}
C {vdd.sym} 950 -330 0 0 {name=l16 lab=vdd global=false}
C {sky130_fd_pr/nfet3_01v8.sym} 970 150 0 1 {name=Mnd[4:1]
L=2
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
body=vss
model=nfet_01v8
spiceprefix=X
}
T {sink reference, 4 units} 930 230 0 1 0.2 0.2 {}
C {lab_wire.sym} 950 -75 0 0 {name=l17 sig_type=std_logic lab=nd}
C {gnd.sym} 950 180 0 0 {name=l18 lab=vss global=false}
C {sky130_fd_pr/pfet3_01v8.sym} 1130 -300 0 0 {name=Mps[16:1]
L=2
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
body=vdd
model=pfet_01v8
spiceprefix=X
}
T {16 units into fb, zero at code 16} 1165 -255 0 0 0.2 0.2 {}
C {vdd.sym} 1150 -330 0 0 {name=l19 lab=vdd global=false}
C {lab_pin.sym} 1110 -300 0 0 {name=l20 sig_type=std_logic lab=pd}
C {sky130_fd_pr/nfet3_01v8.sym} 1380 -50 0 0 {name=Mw0
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0
nrs=0
sa=0 sb=0 sd=0
body=vss
model=nfet_01v8
spiceprefix=X
}
T {switch} 1415 -5 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1380 150 0 0 {name=Ms0
L=2
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
body=vss
model=nfet_01v8
spiceprefix=X
}
C {lab_wire.sym} 1400 50 0 0 {name=l21 sig_type=std_logic lab=s0}
C {gnd.sym} 1400 180 0 0 {name=l22 lab=vss global=false}
C {iopin.sym} 1300 -50 0 1 {name=p5 lab=tos0}
C {sky130_fd_pr/nfet3_01v8.sym} 1630 -50 0 0 {name=Mw1
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0
nrs=0
sa=0 sb=0 sd=0
body=vss
model=nfet_01v8
spiceprefix=X
}
T {switch} 1665 -5 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1630 150 0 0 {name=Ms1[2:1]
L=2
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
body=vss
model=nfet_01v8
spiceprefix=X
}
C {lab_wire.sym} 1650 50 0 0 {name=l23 sig_type=std_logic lab=s1}
C {gnd.sym} 1650 180 0 0 {name=l24 lab=vss global=false}
C {iopin.sym} 1550 -50 0 1 {name=p6 lab=tos1}
C {sky130_fd_pr/nfet3_01v8.sym} 1880 -50 0 0 {name=Mw2
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0
nrs=0
sa=0 sb=0 sd=0
body=vss
model=nfet_01v8
spiceprefix=X
}
T {switch} 1915 -5 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1880 150 0 0 {name=Ms2[4:1]
L=2
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
body=vss
model=nfet_01v8
spiceprefix=X
}
C {lab_wire.sym} 1900 50 0 0 {name=l25 sig_type=std_logic lab=s2}
C {gnd.sym} 1900 180 0 0 {name=l26 lab=vss global=false}
C {iopin.sym} 1800 -50 0 1 {name=p7 lab=tos2}
C {sky130_fd_pr/nfet3_01v8.sym} 2130 -50 0 0 {name=Mw3
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0
nrs=0
sa=0 sb=0 sd=0
body=vss
model=nfet_01v8
spiceprefix=X
}
T {switch} 2165 -5 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2130 150 0 0 {name=Ms3[8:1]
L=2
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
body=vss
model=nfet_01v8
spiceprefix=X
}
C {lab_wire.sym} 2150 50 0 0 {name=l27 sig_type=std_logic lab=s3}
C {gnd.sym} 2150 180 0 0 {name=l28 lab=vss global=false}
C {iopin.sym} 2050 -50 0 1 {name=p8 lab=tos3}
C {sky130_fd_pr/nfet3_01v8.sym} 2380 -50 0 0 {name=Mw4
L=0.15
W=1.68
nf=1
mult=1
ad=0.4872
pd=3.94
as=0.4872
ps=3.94
nrd=0
nrs=0
sa=0 sb=0 sd=0
body=vss
model=nfet_01v8
spiceprefix=X
}
T {switch} 2415 -5 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2380 150 0 0 {name=Ms4[16:1]
L=2
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
body=vss
model=nfet_01v8
spiceprefix=X
}
C {lab_wire.sym} 2400 50 0 0 {name=l29 sig_type=std_logic lab=s4}
C {gnd.sym} 2400 180 0 0 {name=l30 lab=vss global=false}
C {iopin.sym} 2300 -50 0 1 {name=p9 lab=tos4}
C {iopin.sym} 2550 -200 0 0 {name=p4 lab=fb}
