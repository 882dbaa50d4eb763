v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 -270 0 -225 {}
N 0 -225 0 -180 {}
N -60 -300 -40 -300 {}
N -60 -300 -60 -225 {}
N -60 -225 -60 -150 {}
N -60 -150 -40 -150 {}
N -160 -225 -60 -225 {}
N 0 -225 80 -225 {}
N 300 -240 360 -240 {}
N 360 -300 360 -240 {}
N 340 -300 360 -300 {}
N 300 -270 300 -240 {}
N 300 -240 300 -200 {}
N 300 -200 300 -100 {}
N 200 -200 300 -200 {}
N 300 -100 500 -100 {}
N 500 -100 600 -100 {}
N 600 -100 600 -70 {}
N 500 -100 500 -70 {}
N 500 -10 500 40 {}
N 500 40 600 40 {}
N 600 -10 600 40 {}
N 600 40 700 40 {}
N 700 40 800 40 {}
N 800 -270 800 40 {}
N 1050 -270 1050 0 {}
N 1050 0 1050 100 {}
N 1050 100 1050 240 {}
N 1050 240 1050 270 {}
N 1050 240 1110 240 {}
N 1110 240 1110 300 {}
N 1090 300 1110 300 {}
N 1050 100 1110 100 {}
N 1110 100 1250 100 {}
N 1250 160 1250 215 {}
N 1250 215 1250 270 {}
N 1250 215 1320 215 {}
N 1550 -270 1550 -175 {}
N 1550 -175 1550 -160 {}
N 1550 -160 1550 -110 {}
N 1550 -110 1550 -80 {}
N 1550 -20 1550 35 {}
N 1550 35 1550 90 {}
N 1750 -270 1750 -160 {}
N 1550 -160 1750 -160 {}
N 1550 -110 1610 -110 {}
N 1610 -110 1610 -50 {}
N 1590 -50 1610 -50 {}
N 1550 150 1550 200 {}
N 1550 200 1650 200 {}
N 1650 200 1750 200 {}
N 1750 200 1750 240 {}
N 1550 360 1550 390 {}
N 1550 450 1550 480 {}
N 2050 -270 2050 -175 {}
N 2050 -175 2050 -160 {}
N 2050 -160 2050 -110 {}
N 2050 -110 2050 -80 {}
N 2250 -270 2250 -160 {}
N 2050 -160 2250 -160 {}
N 2050 -110 2110 -110 {}
N 2110 -110 2110 -50 {}
N 2090 -50 2110 -50 {}
N 2050 -20 2050 40 {}
N 2050 90 2050 120 {}
N 2050 180 2050 210 {}
N 2050 300 2050 330 {}
N 2050 390 2050 420 {}
N 2650 -270 2650 -240 {}
N 2650 -240 2650 -200 {}
N 2650 -200 2650 -130 {}
N 2650 -70 2650 -40 {}
N 2650 -40 2650 100 {}
N 2650 100 2650 200 {}
N 2650 200 2650 270 {}
N 2650 -240 2710 -240 {}
N 2710 -300 2710 -240 {}
N 2690 -300 2710 -300 {}
N 2650 -40 2710 -40 {}
N 2710 -100 2710 -40 {}
N 2690 -100 2710 -100 {}
N 2650 200 2850 200 {}
N 2850 200 2850 270 {}
N 3150 -270 3150 -160 {}
N 3150 -160 3150 -100 {}
N 3150 -100 3150 40 {}
N 3150 40 3150 70 {}
N 3150 130 3150 200 {}
N 3150 200 3150 240 {}
N 3150 240 3150 270 {}
N 3350 -270 3350 -160 {}
N 3150 -160 3350 -160 {}
N 3150 40 3210 40 {}
N 3210 40 3210 100 {}
N 3190 100 3210 100 {}
N 3150 240 3210 240 {}
N 3210 240 3210 300 {}
N 3190 300 3210 300 {}
N 4000 -270 4000 -200 {}
N 4000 -200 4000 -130 {}
N 4200 -270 4200 -200 {}
N 4200 -200 4200 -130 {}
N 4000 -200 4100 -200 {}
N 4100 -200 4200 -200 {}
N 4100 -100 4160 -100 {}
N 4100 -100 4100 -50 {}
N 3800 -270 3800 -240 {}
N 3800 -240 3800 -150 {}
N 3800 -150 3800 -30 {}
N 3800 30 3800 100 {}
N 3800 100 3800 170 {}
N 3800 230 3800 270 {}
N 3800 270 3800 310 {}
N 3800 -240 3860 -240 {}
N 3860 -300 3860 -240 {}
N 3840 -300 3860 -300 {}
N 4000 -70 4000 100 {}
N 3800 100 4000 100 {}
N 4400 -270 4400 -225 {}
N 4400 -225 4400 -210 {}
N 4400 -210 4400 -180 {}
N 4400 -120 4400 -90 {}
N 4400 -90 4400 -75 {}
N 4400 -75 4400 -30 {}
N 4400 30 4400 100 {}
N 4400 100 4400 170 {}
N 4400 230 4400 270 {}
N 4400 270 4400 310 {}
N 4200 -70 4200 100 {}
N 4200 100 4400 100 {}
N 4400 -210 4640 -210 {}
N 4640 -210 4640 -180 {}
N 4400 -90 4640 -90 {}
N 4640 -120 4640 -90 {}
N 3800 370 3800 420 {}
N 3640 420 3800 420 {}
N 3800 460 3800 490 {}
N 3800 550 3800 580 {}
N 3640 420 3640 450 {}
N 4400 370 4400 420 {}
N 4400 420 4560 420 {}
N 4400 460 4400 490 {}
N 4400 550 4400 580 {}
N 4560 420 4560 450 {}
N 5050 -120 5050 0 {}
N 5050 0 5050 120 {}
N 4640 -210 4990 -210 {}
N 4990 -210 4990 -150 {}
N 4990 -150 5010 -150 {}
N 4640 -90 4950 -90 {}
N 4950 -90 4950 150 {}
N 4950 150 5010 150 {}
N 5050 0 5300 0 {}
N 5300 0 5450 0 {}
N 4990 -260 4990 -210 {}
N 4990 -260 5300 -260 {}
N 5300 -260 5300 -200 {}
N 5300 -140 5300 0 {}
N 4950 150 4950 260 {}
N 4950 260 5300 260 {}
N 5300 200 5300 260 {}
N 5300 0 5300 140 {}
N 5650 -280 5750 -280 {}
N 5750 -280 5950 -280 {}
N 5750 -180 5750 -150 {}
N 5750 -90 5750 -60 {}
N 5750 120 5750 150 {}
N 5750 210 5750 240 {}
N 5950 -280 5950 -160 {}
N 5950 -100 5950 40 {}
N 5950 40 6050 40 {}
C {iopin.sym} -300 -560 0 1 {name=p1 lab=vdd}
C {iopin.sym} -300 -530 0 1 {name=p2 lab=vss}
T {range logic and bias} -100 -460 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet3_01v8.sym} -20 -300 0 0 {name=Mlpp
L=0.15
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
body=vdd
model=pfet_01v8
spiceprefix=X
}
T {logic inverter} 15 -355 0 0 0.2 0.2 {}
C {vdd.sym} 0 -330 0 0 {name=l1 lab=vdd global=false}
C {sky130_fd_pr/nfet3_01v8.sym} -20 -150 0 0 {name=Mlpn
L=0.15
W=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
body=vss
model=nfet_01v8
spiceprefix=X
}
T {logic inverter} 15 -100 0 0 0.2 0.2 {}
C {lab_wire.sym} 0 -225 0 0 {name=l2 sig_type=std_logic lab=lpb}
C {gnd.sym} 0 -120 0 0 {name=l3 lab=vss global=false}
C {iopin.sym} -160 -225 0 1 {name=p7 lab=lp}
C {lab_pin.sym} 80 -225 0 1 {name=l4 sig_type=std_logic lab=lpb}
C {sky130_fd_pr/pfet3_01v8.sym} 320 -300 0 1 {name=Mref
L=1
W=16
nf=4
mult=1
ad=2.32
pd=17.16
as=3.48
ps=25.74
nrd=0
nrs=0
sa=0 sb=0 sd=0
body=vdd
model=pfet_01v8
spiceprefix=X
}
T {10 uA at 0.63 uA/sq} 280 -360 0 1 0.2 0.2 {}
C {vdd.sym} 300 -330 0 0 {name=l5 lab=vdd global=false}
C {iopin.sym} 200 -200 0 1 {name=p8 lab=ib}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 480 -40 0 0 {name=Mgpn
L=0.15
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
model=nfet_01v8_lvt
spiceprefix=X
}
T {fast legs gate pass} 515 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 620 -40 2 0 {name=Mgpp
L=0.35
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
body=vdd
model=pfet_01v8_lvt
spiceprefix=X
}
T {fast legs gate pass} 640 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 460 -40 0 0 {name=l6 sig_type=std_logic lab=lpb}
C {lab_pin.sym} 640 -40 0 1 {name=l7 sig_type=std_logic lab=lp}
C {lab_wire.sym} 700 40 0 0 {name=l8 sig_type=std_logic lab=pfast}
C {sky130_fd_pr/pfet3_01v8.sym} 780 -300 0 0 {name=Mgpo
L=0.15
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
body=vdd
model=pfet_01v8
spiceprefix=X
}
T {parks fast legs off in lp} 815 -355 0 0 0.2 0.2 {}
C {vdd.sym} 800 -330 0 0 {name=l9 lab=vdd global=false}
C {lab_pin.sym} 760 -300 0 0 {name=l10 sig_type=std_logic lab=lpb}
C {lab_pin.sym} 800 40 0 1 {name=l11 sig_type=std_logic lab=pfast}
C {sky130_fd_pr/pfet3_01v8.sym} 1030 -300 0 0 {name=Mnrefs
L=1
W=8
nf=2
mult=1
ad=1.16
pd=8.58
as=2.32
ps=17.16
nrd=0
nrs=0
sa=0 sb=0 sd=0
body=vdd
model=pfet_01v8
spiceprefix=X
}
T {5 uA into vbn, replica sinks only} 1065 -355 0 0 0.2 0.2 {}
C {vdd.sym} 1050 -330 0 0 {name=l12 lab=vdd global=false}
C {sky130_fd_pr/nfet3_01v8.sym} 1070 300 0 1 {name=Mnref
L=2
W=32
nf=8
mult=1
ad=4.64
pd=34.32
as=5.8
ps=42.9
nrd=0
nrs=0
sa=0 sb=0 sd=0
body=vss
model=nfet_01v8
spiceprefix=X
}
T {5 uA, low density so the sinks hold at
ss_cold 1.62 V} 1035 345 0 1 0.2 0.2 {}
C {lab_wire.sym} 1050 0 0 0 {name=l13 sig_type=std_logic lab=vbn}
C {gnd.sym} 1050 330 0 0 {name=l14 lab=vss global=false}
C {lab_pin.sym} 1010 -300 0 0 {name=l15 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1110 100 1 0 {name=l16 sig_type=std_logic lab=vbn}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1230 130 0 0 {name=Mgnn
L=0.15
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
model=nfet_01v8_lvt
spiceprefix=X
}
T {fast legs gate pass} 1265 165 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1230 300 0 0 {name=Mgno
L=0.15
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
T {parks fast legs off in lp} 1265 345 0 0 0.2 0.2 {}
C {lab_wire.sym} 1250 215 0 0 {name=l17 sig_type=std_logic lab=nfast}
C {gnd.sym} 1250 330 0 0 {name=l18 lab=vss global=false}
C {lab_pin.sym} 1210 130 0 0 {name=l19 sig_type=std_logic lab=lpb}
C {lab_pin.sym} 1210 300 0 0 {name=l20 sig_type=std_logic lab=lp}
C {lab_pin.sym} 1320 215 0 1 {name=l21 sig_type=std_logic lab=nfast}
C {sky130_fd_pr/pfet3_01v8.sym} 1530 -300 0 0 {name=Mfrefs
L=1
W=16
nf=4
mult=1
ad=2.32
pd=17.16
as=3.48
ps=25.74
nrd=0
nrs=0
sa=0 sb=0 sd=0
body=vdd
model=pfet_01v8
spiceprefix=X
}
T {10 uA fold reference, both ranges} 1565 -355 0 0 0.2 0.2 {}
C {vdd.sym} 1550 -330 0 0 {name=l22 lab=vdd global=false}
C {sky130_fd_pr/nfet3_01v8.sym} 1570 -50 0 1 {name=Mfref
L=0.25
W=13.3
nf=2
mult=1
ad=1.928
pd=13.88
as=3.857
ps=27.76
nrd=0
nrs=0
sa=0 sb=0 sd=0
body=vss
model=nfet_01v8
spiceprefix=X
}
T {fold reference, 1/3 of Msl with 3x its
resistors} 1535 -5 0 1 0.2 0.2 {}
C {lab_wire.sym} 1550 -175 0 0 {name=l23 sig_type=std_logic lab=vbf}
C {sky130_fd_pr/res_high_po.sym} 1550 120 2 0 {name=Rfrefa
W=1.41
L=9.214
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1570 120 0 1 {name=l24 sig_type=std_logic lab=vss}
T {degeneration of the reference, 3x Rsla} 1410 150 0 0 0.2 0.2 {}
C {lab_wire.sym} 1550 35 0 0 {name=l25 sig_type=std_logic lab=fref}
C {lab_pin.sym} 1510 -300 0 0 {name=l26 sig_type=std_logic lab=ib}
C {sky130_fd_pr/pfet3_01v8.sym} 1730 -300 0 0 {name=Mfrefs1
L=1
W=52
nf=13
mult=1
ad=8.12
pd=60.06
as=8.12
ps=60.06
nrd=0
nrs=0
sa=0 sb=0 sd=0
body=vdd
model=pfet_01v8
spiceprefix=X
}
T {32 uA more in fast, reference follows the
tail} 1765 -355 0 0 0.2 0.2 {}
C {vdd.sym} 1750 -330 0 0 {name=l27 lab=vdd global=false}
C {lab_pin.sym} 1710 -300 0 0 {name=l28 sig_type=std_logic lab=pfast}
C {lab_pin.sym} 1610 -110 0 1 {name=l29 sig_type=std_logic lab=vbf}
C {lab_wire.sym} 1650 200 0 0 {name=l30 sig_type=std_logic lab=frefm}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1730 270 0 0 {name=Sfref
L=0.15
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
T {shorts Rfrefb in fast} 1765 320 0 0 0.2 0.2 {}
C {gnd.sym} 1750 300 0 0 {name=l31 lab=vss global=false}
C {lab_pin.sym} 1710 270 0 0 {name=l32 sig_type=std_logic lab=lpb}
C {sky130_fd_pr/res_high_po.sym} 1550 420 2 0 {name=Rfrefb[3:1]
W=1.41
L=9.214
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1570 420 0 1 {name=l33 sig_type=std_logic lab=vss}
T {added in lp, 3x Rslb} 1570 470 0 0 0.2 0.2 {}
C {lab_pin.sym} 1550 360 0 1 {name=l34 sig_type=std_logic lab=rfrefb_[2..1],frefm}
C {lab_pin.sym} 1550 480 0 1 {name=l35 sig_type=std_logic lab=vss,rfrefb_[2..1]}
C {sky130_fd_pr/pfet3_01v8.sym} 2030 -300 0 0 {name=Mcgs
L=1
W=8
nf=2
mult=1
ad=1.16
pd=8.58
as=2.32
ps=17.16
nrd=0
nrs=0
sa=0 sb=0 sd=0
body=vdd
model=pfet_01v8
spiceprefix=X
}
T {5 uA both ranges} 2065 -355 0 0 0.2 0.2 {}
C {vdd.sym} 2050 -330 0 0 {name=l36 lab=vdd global=false}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2070 -50 0 1 {name=Mcgd
L=0.5
W=12.5
nf=2
mult=1
ad=1.812
pd=13.08
as=3.625
ps=26.16
nrd=0
nrs=0
sa=0 sb=0 sd=0
body=vss
model=nfet_01v8_lvt
spiceprefix=X
}
T {replica of Mcl at its current density} 2035 -5 0 1 0.2 0.2 {}
C {lab_wire.sym} 2050 -175 0 0 {name=l37 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 2010 -300 0 0 {name=l38 sig_type=std_logic lab=ib}
C {sky130_fd_pr/pfet3_01v8.sym} 2230 -300 0 0 {name=Mcgs1
L=1
W=24
nf=6
mult=1
ad=3.48
pd=25.74
as=4.64
ps=34.32
nrd=0
nrs=0
sa=0 sb=0 sd=0
body=vdd
model=pfet_01v8
spiceprefix=X
}
T {15 uA more in fast, Mcgd density tracks
Mcl} 2265 -355 0 0 0.2 0.2 {}
C {vdd.sym} 2250 -330 0 0 {name=l39 lab=vdd global=false}
C {lab_pin.sym} 2210 -300 0 0 {name=l40 sig_type=std_logic lab=pfast}
C {lab_pin.sym} 2110 -110 0 1 {name=l41 sig_type=std_logic lab=vcn}
C {lab_wire.sym} 2050 40 0 0 {name=l42 sig_type=std_logic lab=vcnt}
C {sky130_fd_pr/res_high_po.sym} 2050 150 2 0 {name=Rcga[6:1]
W=1.41
L=9.214
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2070 150 0 1 {name=l43 sig_type=std_logic lab=vss}
T {fold node at about 0.29 V in fast} 2070 200 0 0 0.2 0.2 {}
C {lab_pin.sym} 2050 90 0 1 {name=l44 sig_type=std_logic lab=rcga_[5..1],vcnt}
C {lab_pin.sym} 2050 210 0 1 {name=l45 sig_type=std_logic lab=vcnm,rcga_[5..1]}
C {sky130_fd_pr/res_high_po.sym} 2050 360 2 0 {name=Rcgb[18:1]
W=1.41
L=9.214
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2070 360 0 1 {name=l46 sig_type=std_logic lab=vss}
T {added in lp, same fold node at 5 uA} 2070 410 0 0 0.2 0.2 {}
C {lab_pin.sym} 2050 300 0 1 {name=l47 sig_type=std_logic lab=rcgb_[17..1],vcnm}
C {lab_pin.sym} 2050 420 0 1 {name=l48 sig_type=std_logic lab=vss,rcgb_[17..1]}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2330 300 0 0 {name=Scg
L=0.15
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
T {shorts Rcgb in fast} 2365 350 0 0 0.2 0.2 {}
C {gnd.sym} 2350 330 0 0 {name=l49 lab=vss global=false}
C {lab_pin.sym} 2350 270 1 0 {name=l50 sig_type=std_logic lab=vcnm}
C {lab_pin.sym} 2310 300 0 0 {name=l51 sig_type=std_logic lab=lpb}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2670 -300 0 1 {name=Mrpo
L=0.42
W=15
nf=2
mult=1
ad=2.175
pd=15.58
as=4.35
ps=31.16
nrd=0
nrs=0
sa=0 sb=0 sd=0
body=vdd
model=pfet_01v8_lvt
spiceprefix=X
}
T {output replica 1/32} 2630 -360 0 1 0.2 0.2 {}
C {vdd.sym} 2650 -330 0 0 {name=l52 lab=vdd global=false}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2670 -100 0 1 {name=Mrpab
L=0.5
W=40
nf=4
mult=1
ad=5.8
pd=41.16
as=8.7
ps=61.74
nrd=0
nrs=0
sa=0 sb=0 sd=0
body=vdd
model=pfet_01v8_lvt
spiceprefix=X
}
T {replica of Mabp} 2635 -55 0 1 0.2 0.2 {}
C {lab_wire.sym} 2650 -200 0 0 {name=l53 sig_type=std_logic lab=abp}
C {sky130_fd_pr/nfet3_01v8.sym} 2630 300 0 0 {name=Mbps0
L=2
W=16
nf=4
mult=1
ad=2.32
pd=17.16
as=3.48
ps=25.74
nrd=0
nrs=0
sa=0 sb=0 sd=0
body=vss
model=nfet_01v8
spiceprefix=X
}
T {2.5 uA both ranges} 2665 345 0 0 0.2 0.2 {}
C {lab_wire.sym} 2650 100 0 0 {name=l54 sig_type=std_logic lab=vabp}
C {gnd.sym} 2650 330 0 0 {name=l55 lab=vss global=false}
C {lab_pin.sym} 2710 -40 0 1 {name=l56 sig_type=std_logic lab=vabp}
C {lab_pin.sym} 2610 300 0 0 {name=l57 sig_type=std_logic lab=vbn}
C {sky130_fd_pr/nfet3_01v8.sym} 2830 300 0 0 {name=Mbps1
L=2
W=76
nf=8
mult=1
ad=11.02
pd=78.32
as=13.77
ps=97.9
nrd=0
nrs=0
sa=0 sb=0 sd=0
body=vss
model=nfet_01v8
spiceprefix=X
}
T {12 uA more in fast} 2865 345 0 0 0.2 0.2 {}
C {gnd.sym} 2850 330 0 0 {name=l58 lab=vss global=false}
C {lab_pin.sym} 2810 300 0 0 {name=l59 sig_type=std_logic lab=nfast}
C {sky130_fd_pr/pfet3_01v8.sym} 3130 -300 0 0 {name=Mbns0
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
model=pfet_01v8
spiceprefix=X
}
T {2.5 uA both ranges} 3165 -355 0 0 0.2 0.2 {}
C {vdd.sym} 3150 -330 0 0 {name=l60 lab=vdd global=false}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 3170 100 0 1 {name=Mrnab
L=1
W=16
nf=2
mult=1
ad=2.32
pd=16.58
as=4.64
ps=33.16
nrd=0
nrs=0
sa=0 sb=0 sd=0
body=vss
model=nfet_01v8_lvt
spiceprefix=X
}
T {control replica} 3135 145 0 1 0.2 0.2 {}
C {lab_wire.sym} 3150 -100 0 0 {name=l61 sig_type=std_logic lab=vabn}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 3170 300 0 1 {name=Mrno
L=0.15
W=2.5
nf=1
mult=1
ad=0.725
pd=5.58
as=0.725
ps=5.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
body=vss
model=nfet_01v8_lvt
spiceprefix=X
}
T {output replica 1/32} 3135 345 0 1 0.2 0.2 {}
C {lab_wire.sym} 3150 200 0 0 {name=l62 sig_type=std_logic lab=abn}
C {gnd.sym} 3150 330 0 0 {name=l63 lab=vss global=false}
C {lab_pin.sym} 3110 -300 0 0 {name=l64 sig_type=std_logic lab=ib}
C {sky130_fd_pr/pfet3_01v8.sym} 3330 -300 0 0 {name=Mbns1
L=1
W=19
nf=4
mult=1
ad=2.755
pd=20.16
as=4.132
ps=30.24
nrd=0
nrs=0
sa=0 sb=0 sd=0
body=vdd
model=pfet_01v8
spiceprefix=X
}
T {12 uA more in fast} 3365 -355 0 0 0.2 0.2 {}
C {vdd.sym} 3350 -330 0 0 {name=l65 lab=vdd global=false}
C {lab_pin.sym} 3310 -300 0 0 {name=l66 sig_type=std_logic lab=pfast}
C {lab_pin.sym} 3210 40 0 1 {name=l67 sig_type=std_logic lab=vabn}
T {input pair and folded cascode} 3700 -460 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet3_01v8.sym} 3980 -300 0 0 {name=Mtail0
L=1
W=64
nf=16
mult=1
ad=9.28
pd=68.64
as=10.44
ps=77.22
nrd=0
nrs=0
sa=0 sb=0 sd=0
body=vdd
model=pfet_01v8
spiceprefix=X
}
T {40 uA both ranges} 4015 -355 0 0 0.2 0.2 {}
C {vdd.sym} 4000 -330 0 0 {name=l68 lab=vdd global=false}
C {sky130_fd_pr/pfet3_01v8.sym} 4180 -300 0 0 {name=Mtail1
L=1
W=208
nf=52
mult=1
ad=30.16
pd=223.1
as=31.32
ps=231.7
nrd=0
nrs=0
sa=0 sb=0 sd=0
body=vdd
model=pfet_01v8
spiceprefix=X
}
T {130 uA more in fast, 170 uA tail} 4215 -355 0 0 0.2 0.2 {}
C {vdd.sym} 4200 -330 0 0 {name=l69 lab=vdd global=false}
C {lab_pin.sym} 3960 -300 0 0 {name=l70 sig_type=std_logic lab=ib}
C {lab_pin.sym} 4160 -300 0 0 {name=l71 sig_type=std_logic lab=pfast}
C {lab_wire.sym} 4100 -200 0 0 {name=l72 sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 4020 -100 0 1 {name=Minn
L=0.5
W=250
nf=18
mult=1
ad=36.25
pd=255.2
as=40.28
ps=283.6
nrd=0
nrs=0
sa=0 sb=0 sd=0
body=vdd
model=pfet_01v8_lvt
spiceprefix=X
}
T {125 um2, less fold and fb capacitance} 3980 -40 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 4180 -100 0 0 {name=Minp
L=0.5
W=250
nf=18
mult=1
ad=36.25
pd=255.2
as=40.28
ps=283.6
nrd=0
nrs=0
sa=0 sb=0 sd=0
body=vdd
model=pfet_01v8_lvt
spiceprefix=X
}
T {125 um2, less fold and fb capacitance} 4220 -40 0 0 0.2 0.2 {}
C {lab_pin.sym} 4040 -100 0 1 {name=l73 sig_type=std_logic lab=fb}
C {iopin.sym} 4100 -50 0 1 {name=p3 lab=inp}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 3820 -300 0 1 {name=Mtl
L=1
W=32
nf=4
mult=1
ad=4.64
pd=33.16
as=6.96
ps=49.74
nrd=0
nrs=0
sa=0 sb=0 sd=0
body=vdd
model=pfet_01v8_lvt
spiceprefix=X
}
T {l = 1 for matching and output resistance,
28 uA fast} 3780 -360 0 1 0.2 0.2 {}
C {vdd.sym} 3800 -330 0 0 {name=l74 lab=vdd global=false}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 3780 0 0 0 {name=Mcl
L=0.5
W=20
nf=4
mult=1
ad=2.9
pd=21.16
as=4.35
ps=31.74
nrd=0
nrs=0
sa=0 sb=0 sd=0
body=vss
model=nfet_01v8_lvt
spiceprefix=X
}
T {28 uA fast, 8 uA lp at tt} 3840 50 0 0 0.2 0.2 {}
C {lab_wire.sym} 3800 -150 0 0 {name=l75 sig_type=std_logic lab=mirror}
C {sky130_fd_pr/nfet3_01v8.sym} 3780 200 0 0 {name=Msl
L=0.25
W=40
nf=8
mult=1
ad=5.8
pd=42.32
as=7.25
ps=52.9
nrd=0
nrs=0
sa=0 sb=0 sd=0
body=vss
model=nfet_01v8
spiceprefix=X
}
T {fold source of both ranges, 0.1 V
degeneration} 3840 245 0 0 0.2 0.2 {}
C {lab_wire.sym} 3800 100 0 0 {name=l76 sig_type=std_logic lab=foldl}
C {sky130_fd_pr/res_high_po.sym} 3800 340 2 0 {name=Rsla[3:1]
W=1.41
L=9.214
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3820 340 0 1 {name=l77 sig_type=std_logic lab=vss}
T {0.8 kohm, 0.1 V at 120 uA in fast} 3820 390 0 0 0.2 0.2 {}
C {lab_wire.sym} 3800 270 0 0 {name=l78 sig_type=std_logic lab=sl}
C {lab_pin.sym} 3760 0 0 0 {name=l79 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 3760 200 0 0 {name=l80 sig_type=std_logic lab=vbf}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 4380 -300 0 0 {name=Mtr
L=1
W=32
nf=4
mult=1
ad=4.64
pd=33.16
as=6.96
ps=49.74
nrd=0
nrs=0
sa=0 sb=0 sd=0
body=vdd
model=pfet_01v8_lvt
spiceprefix=X
}
T {l = 1 for matching and output resistance,
28 uA fast} 4440 -355 0 0 0.2 0.2 {}
C {vdd.sym} 4400 -330 0 0 {name=l81 lab=vdd global=false}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 4380 -150 0 0 {name=Mabp
L=0.5
W=40
nf=4
mult=1
ad=5.8
pd=41.16
as=8.7
ps=61.74
nrd=0
nrs=0
sa=0 sb=0 sd=0
body=vdd
model=pfet_01v8_lvt
spiceprefix=X
}
T {short l keeps the replica stack in
saturation at ss_cold 1.62 V} 4440 -130 0 0 0.2 0.2 {}
C {lab_wire.sym} 4400 -225 0 0 {name=l82 sig_type=std_logic lab=gp}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 4380 0 0 0 {name=Mcr
L=0.5
W=20
nf=4
mult=1
ad=2.9
pd=21.16
as=4.35
ps=31.74
nrd=0
nrs=0
sa=0 sb=0 sd=0
body=vss
model=nfet_01v8_lvt
spiceprefix=X
}
T {28 uA fast, 8 uA lp at tt} 4440 50 0 0 0.2 0.2 {}
C {lab_wire.sym} 4400 -75 0 0 {name=l83 sig_type=std_logic lab=gn}
C {sky130_fd_pr/nfet3_01v8.sym} 4380 200 0 0 {name=Msr
L=0.25
W=40
nf=8
mult=1
ad=5.8
pd=42.32
as=7.25
ps=52.9
nrd=0
nrs=0
sa=0 sb=0 sd=0
body=vss
model=nfet_01v8
spiceprefix=X
}
T {fold source of both ranges, 0.1 V
degeneration} 4440 245 0 0 0.2 0.2 {}
C {lab_wire.sym} 4400 100 0 0 {name=l84 sig_type=std_logic lab=foldr}
C {sky130_fd_pr/res_high_po.sym} 4400 340 2 0 {name=Rsra[3:1]
W=1.41
L=9.214
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 4420 340 0 1 {name=l85 sig_type=std_logic lab=vss}
T {0.8 kohm, 0.1 V at 120 uA in fast} 4420 390 0 0 0.2 0.2 {}
C {lab_wire.sym} 4400 270 0 0 {name=l86 sig_type=std_logic lab=sr}
C {lab_pin.sym} 4360 -300 0 0 {name=l87 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 4360 -150 0 0 {name=l88 sig_type=std_logic lab=vabp}
C {lab_pin.sym} 4360 0 0 0 {name=l89 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 4360 200 0 0 {name=l90 sig_type=std_logic lab=vbf}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 4660 -150 0 1 {name=Mabn
L=1
W=16
nf=2
mult=1
ad=2.32
pd=16.58
as=4.64
ps=33.16
nrd=0
nrs=0
sa=0 sb=0 sd=0
body=vss
model=nfet_01v8_lvt
spiceprefix=X
}
T {long against dibl, tracks its replica} 4720 -100 0 1 0.2 0.2 {}
C {lab_pin.sym} 4680 -150 0 1 {name=l91 sig_type=std_logic lab=vabn}
C {sky130_fd_pr/res_high_po.sym} 3800 520 2 0 {name=Rslb[4:1]
W=1.41
L=9.214
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3820 520 0 1 {name=l92 sig_type=std_logic lab=vss}
T {2.4 kohm added in lp, 0.1 V at 30 uA} 3910 505 0 0 0.2 0.2 {}
C {lab_wire.sym} 3800 420 0 0 {name=l93 sig_type=std_logic lab=slm}
C {lab_pin.sym} 3800 460 0 1 {name=l94 sig_type=std_logic lab=rslb_1*2,slm*2}
C {lab_pin.sym} 3800 580 0 1 {name=l95 sig_type=std_logic lab=vss*2,rslb_1*2}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 3620 480 0 0 {name=Sdl
L=0.15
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
T {shorts Rslb in fast} 3630 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 3600 480 0 0 {name=l96 sig_type=std_logic lab=lpb}
C {gnd.sym} 3640 510 0 0 {name=l97 lab=vss global=false}
C {sky130_fd_pr/res_high_po.sym} 4400 520 2 0 {name=Rsrb[4:1]
W=1.41
L=9.214
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 4420 520 0 1 {name=l98 sig_type=std_logic lab=vss}
T {2.4 kohm added in lp, 0.1 V at 30 uA} 4510 505 0 0 0.2 0.2 {}
C {lab_wire.sym} 4400 420 0 0 {name=l99 sig_type=std_logic lab=srm}
C {lab_pin.sym} 4400 460 0 1 {name=l100 sig_type=std_logic lab=rsrb_1*2,srm*2}
C {lab_pin.sym} 4400 580 0 1 {name=l101 sig_type=std_logic lab=vss*2,rsrb_1*2}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 4580 480 0 1 {name=Sdr
L=0.15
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
T {shorts Rsrb in fast} 4570 540 0 1 0.2 0.2 {}
C {lab_pin.sym} 4600 480 0 1 {name=l102 sig_type=std_logic lab=lpb}
C {gnd.sym} 4560 510 0 0 {name=l103 lab=vss global=false}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 5030 -150 0 0 {name=Mpo
L=0.42
W=480
nf=32
mult=1
ad=69.6
pd=489.3
as=73.95
ps=519.9
nrd=0
nrs=0
sa=0 sb=0 sd=0
body=vdd
model=pfet_01v8_lvt
spiceprefix=X
}
T {l = 0.42 for gate capacitance, w for swing
at ff_hot 1.62 V} 5090 -100 0 0 0.2 0.2 {}
C {vdd.sym} 5050 -180 0 0 {name=l104 lab=vdd global=false}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 5030 150 0 0 {name=Mno
L=0.15
W=80
nf=8
mult=1
ad=11.6
pd=82.32
as=14.5
ps=102.9
nrd=0
nrs=0
sa=0 sb=0 sd=0
body=vss
model=nfet_01v8_lvt
spiceprefix=X
}
T {minimum l, small gate capacitance for the
output pole} 5090 200 0 0 0.2 0.2 {}
C {lab_wire.sym} 5050 0 0 0 {name=l105 sig_type=std_logic lab=out}
C {gnd.sym} 5050 180 0 0 {name=l106 lab=vss global=false}
C {iopin.sym} 5450 0 0 0 {name=p4 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5300 -170 0 0 {name=Ccp model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
T {0.58 pf, p side miller capacitor} 5320 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5300 170 2 0 {name=Ccn model=cap_mim_m3_1 W=11.5 L=11.5 MF=1 spiceprefix=X}
T {0.26 pf, n side miller capacitor} 5320 230 0 0 0.2 0.2 {}
T {feedback} 5650 -460 0 0 0.4 0.4 {}
C {iopin.sym} 5650 -280 0 1 {name=p6 lab=outsense}
C {lab_pin.sym} 5750 -280 1 0 {name=l107 sig_type=std_logic lab=outsense}
C {sky130_fd_pr/res_high_po.sym} 5750 -120 0 0 {name=Rf[54:1]
W=1.41
L=9.214
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 5730 -120 0 0 {name=l108 sig_type=std_logic lab=vss}
T {2.4 kohm unit, six in parallel} 5770 -95 0 0 0.2 0.2 {}
C {lab_pin.sym} 5750 -180 0 1 {name=l109 sig_type=std_logic lab=rf[8..1]*6,outsense*6}
C {lab_pin.sym} 5750 -60 0 1 {name=l110 sig_type=std_logic lab=fb*6,rf[8..1]*6}
C {sky130_fd_pr/res_high_po.sym} 5750 180 0 0 {name=Rg[42:1]
W=1.41
L=9.214
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 5730 180 0 0 {name=l111 sig_type=std_logic lab=vss}
T {2.4 kohm unit, six in parallel} 5770 205 0 0 0.2 0.2 {}
C {lab_pin.sym} 5750 120 0 1 {name=l112 sig_type=std_logic lab=rg[6..1]*6,fb*6}
C {lab_pin.sym} 5750 240 0 1 {name=l113 sig_type=std_logic lab=vss*6,rg[6..1]*6}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5950 -130 2 0 {name=Clead model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
T {small lead on the fb pole, margin holds
without it} 5970 -190 0 0 0.2 0.2 {}
C {iopin.sym} 6050 40 0 0 {name=p5 lab=fb}
