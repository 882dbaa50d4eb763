v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -140 -200 0 -200 {}
N 0 -270 0 -240 {}
N 0 -240 0 -200 {}
N 0 -240 60 -240 {}
N 60 -300 60 -240 {}
N 40 -300 60 -300 {}
N 250 -270 250 0 {}
N 250 0 250 240 {}
N 250 240 250 270 {}
N 250 240 310 240 {}
N 310 240 310 300 {}
N 290 300 310 300 {}
N 500 -270 500 -240 {}
N 500 -240 500 -200 {}
N 500 -200 500 0 {}
N 500 0 500 270 {}
N 310 300 460 300 {}
N 440 -240 500 -240 {}
N 440 -300 440 -240 {}
N 440 -300 460 -300 {}
N 500 -200 590 -200 {}
N 650 -200 720 -200 {}
N 720 -200 800 -200 {}
N 720 -220 720 -200 {}
N 1000 -270 1000 -120 {}
N 1000 -120 1000 -75 {}
N 1000 -75 1000 120 {}
N 1000 180 1000 225 {}
N 1000 225 1000 240 {}
N 1000 240 1000 270 {}
N 1000 -120 1060 -120 {}
N 1060 -120 1060 150 {}
N 1040 150 1060 150 {}
N 1000 240 1060 240 {}
N 1060 240 1060 300 {}
N 1040 300 1060 300 {}
N 1300 -270 1300 -240 {}
N 1300 -240 1300 -225 {}
N 1300 -225 1300 -180 {}
N 1300 -120 1300 -90 {}
N 1300 -90 1300 75 {}
N 1300 75 1300 270 {}
N 1300 -240 1360 -240 {}
N 1360 -300 1360 -240 {}
N 1340 -300 1360 -300 {}
N 1300 -90 1360 -90 {}
N 1360 -150 1360 -90 {}
N 1340 -150 1360 -150 {}
N 1550 -270 1550 0 {}
N 1550 0 1550 240 {}
N 1550 240 1550 270 {}
N 1550 240 1610 240 {}
N 1610 240 1610 300 {}
N 1590 300 1610 300 {}
N 1800 -270 1800 -240 {}
N 1800 -240 1800 0 {}
N 1800 0 1800 270 {}
N 1800 -240 1860 -240 {}
N 1860 -300 1860 -240 {}
N 1840 -300 1860 -300 {}
N 2150 -270 2150 -250 {}
N 2150 -250 2150 -230 {}
N 2150 -170 2150 -25 {}
N 2150 -25 2150 60 {}
N 2150 60 2150 120 {}
N 2150 180 2150 225 {}
N 2150 225 2150 270 {}
N 2060 -225 2150 -225 {}
N 2020 300 2050 300 {}
N 2050 300 2070 300 {}
N 2070 300 2110 300 {}
N 2070 300 2070 350 {}
N 2400 -270 2400 -150 {}
N 2400 -150 2400 -60 {}
N 2400 -60 2400 -30 {}
N 2400 -60 2620 -60 {}
N 2620 -60 2620 -30 {}
N 2400 30 2400 60 {}
N 2400 60 2620 60 {}
N 2620 30 2620 60 {}
N 2150 60 2400 60 {}
N 3000 -120 3000 0 {}
N 3000 0 3000 120 {}
N 2620 -60 2880 -60 {}
N 2880 -150 2880 -60 {}
N 2880 -150 2960 -150 {}
N 2620 60 2900 60 {}
N 2900 60 2900 150 {}
N 2900 150 2960 150 {}
N 2900 150 2900 230 {}
N 2900 290 2900 340 {}
N 2900 340 3000 340 {}
N 3000 340 3100 340 {}
N 3100 280 3100 340 {}
N 3100 0 3100 220 {}
N 3000 0 3100 0 {}
N 3100 0 3200 0 {}
N -200 780 -120 780 {}
N 0 840 0 870 {}
N 0 930 0 960 {}
N 0 1090 0 1120 {}
N 0 1180 0 1210 {}
N 300 1060 300 1120 {}
N 825 830 825 880 {}
N 650 880 740 880 {}
N 740 880 825 880 {}
N 650 880 650 920 {}
N 825 880 1000 880 {}
N 1000 880 1000 920 {}
N 650 980 650 1100 {}
N 650 1100 650 1160 {}
N 650 1160 650 1220 {}
N 1000 980 1000 1080 {}
N 1000 1080 1000 1100 {}
N 1000 1100 1000 1160 {}
N 1000 1160 1000 1220 {}
N 530 950 580 950 {}
N 580 950 610 950 {}
N 650 1160 710 1160 {}
N 710 1160 710 1250 {}
N 690 1250 710 1250 {}
N 710 1250 960 1250 {}
N 1450 830 1450 950 {}
N 1450 950 1450 1025 {}
N 1450 1025 1450 1080 {}
N 1450 1080 1450 1220 {}
N 1000 1080 1170 1080 {}
N 1230 1080 1450 1080 {}
N 1000 1160 1370 1160 {}
N 1370 1160 1370 1250 {}
N 1370 1250 1410 1250 {}
N 1450 950 1650 950 {}
N 1650 950 1850 950 {}
N 1850 950 1850 1050 {}
N 1650 950 1650 980 {}
N 1850 1050 1860 1050 {}
N 1900 940 1900 1020 {}
N 1900 1080 1900 1150 {}
C {iopin.sym} -300 -560 0 1 {name=p1 lab=vdd}
C {iopin.sym} -300 -530 0 1 {name=p2 lab=vss}
C {iopin.sym} -300 -470 0 1 {name=p7 lab=lp}
T {lp is left open, because one bias meets
the cm targets in both ranges and gives cm
one impedance} -300 -440 0 0 0.2 0.2 {}
T {bias} -100 -440 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 20 -300 0 1 {name=Mib
L=2.2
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
model=pfet_01v8_lvt
spiceprefix=X
}
T {10 uA diode, 2.5 uA a finger, current
mirrors keep its 2.2 um length} -15 -255 0 1 0.2 0.2 {}
C {vdd.sym} 0 -330 0 0 {name=l1 lab=vdd global=false}
C {iopin.sym} -140 -200 0 1 {name=p8 lab=ib}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 230 -300 0 0 {name=Mnref
L=2.2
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
model=pfet_01v8_lvt
spiceprefix=X
}
T {10 uA into the nfet diode} 265 -255 0 0 0.2 0.2 {}
C {vdd.sym} 250 -330 0 0 {name=l2 lab=vdd global=false}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 270 300 0 1 {name=Mnb
L=2.2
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
model=nfet_01v8_lvt
spiceprefix=X
}
T {nfet diode, 2.5 uA a finger} 235 345 0 1 0.2 0.2 {}
C {lab_wire.sym} 250 0 0 0 {name=l3 sig_type=std_logic lab=nbias}
C {gnd.sym} 250 330 0 0 {name=l4 lab=vss global=false}
C {lab_pin.sym} 210 -300 0 0 {name=l5 sig_type=std_logic lab=ib}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 480 -300 0 0 {name=Mfref
L=0.5
W=4
nf=2
mult=1
ad=0.58
pd=4.58
as=1.16
ps=9.16
nrd=0
nrs=0
sa=0 sb=0 sd=0
body=vdd
model=pfet_01v8_lvt
spiceprefix=X
}
T {fold diode, 5 uA a finger like the fold
source} 515 -255 0 0 0.2 0.2 {}
C {vdd.sym} 500 -330 0 0 {name=l6 lab=vdd global=false}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 480 300 0 0 {name=Mfrefn
L=2.2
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
model=nfet_01v8_lvt
spiceprefix=X
}
T {10 uA into the fold diode} 515 345 0 0 0.2 0.2 {}
C {lab_wire.sym} 500 0 0 0 {name=l7 sig_type=std_logic lab=fref}
C {gnd.sym} 500 330 0 0 {name=l8 lab=vss global=false}
C {sky130_fd_pr/res_high_po.sym} 620 -200 3 0 {name=Rfref
W=1.41
L=300
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 620 -180 3 0 {name=l9 sig_type=std_logic lab=vss}
T {about 70 k} 635 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 -250 0 0 {name=Cfref model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
T {with rfref, filters the fold reference
noise above 1 mhz} 755 -290 0 0 0.2 0.2 {}
C {vdd.sym} 720 -280 0 0 {name=l10 lab=vdd global=false}
C {lab_pin.sym} 800 -200 0 1 {name=l11 sig_type=std_logic lab=frefl}
T {replicas} 950 -440 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 980 -300 0 0 {name=Msn
L=2.2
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
T {2.5 uA} 1015 -255 0 0 0.2 0.2 {}
C {vdd.sym} 1000 -330 0 0 {name=l12 lab=vdd global=false}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1020 150 0 1 {name=Mfnr
L=0.15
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
body=vss
model=nfet_01v8_lvt
spiceprefix=X
}
T {copy of the floating nfet} 985 195 0 1 0.2 0.2 {}
C {lab_wire.sym} 1000 -75 0 0 {name=l13 sig_type=std_logic lab=vbn}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1020 300 0 1 {name=Mnr
L=0.15
W=12
nf=2
mult=1
ad=1.74
pd=12.58
as=3.48
ps=25.16
nrd=0
nrs=0
sa=0 sb=0 sd=0
body=vss
model=nfet_01v8_lvt
spiceprefix=X
}
T {copy of the sink device at a third of its
density, which starves the floating nfet
(0.2 uA) and keeps y from following x} 985 345 0 1 0.2 0.2 {}
C {lab_wire.sym} 1000 225 0 0 {name=l14 sig_type=std_logic lab=nmid}
C {gnd.sym} 1000 330 0 0 {name=l15 lab=vss global=false}
C {lab_pin.sym} 960 -300 0 0 {name=l16 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1060 -120 0 1 {name=l17 sig_type=std_logic lab=vbn}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1320 -300 0 1 {name=Mpr
L=0.35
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
T {sets the source device near 25 uA} 1285 -255 0 1 0.2 0.2 {}
C {vdd.sym} 1300 -330 0 0 {name=l18 lab=vdd global=false}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1320 -150 0 1 {name=Mfpr
L=0.35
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
model=pfet_01v8_lvt
spiceprefix=X
}
T {copy of the floating pfet} 1285 -105 0 1 0.2 0.2 {}
C {lab_wire.sym} 1300 -225 0 0 {name=l19 sig_type=std_logic lab=pmid}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1280 300 0 0 {name=Msp
L=2.2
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
body=vss
model=nfet_01v8_lvt
spiceprefix=X
}
T {2.5 uA} 1315 345 0 0 0.2 0.2 {}
C {lab_wire.sym} 1300 75 0 0 {name=l20 sig_type=std_logic lab=vbp}
C {gnd.sym} 1300 330 0 0 {name=l21 lab=vss global=false}
C {lab_pin.sym} 1360 -90 0 1 {name=l22 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1260 300 0 0 {name=l23 sig_type=std_logic lab=nbias}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1530 -300 0 0 {name=Mvbcn
L=2.2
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
T {2.5 uA} 1565 -255 0 0 0.2 0.2 {}
C {vdd.sym} 1550 -330 0 0 {name=l24 lab=vdd global=false}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1570 300 0 1 {name=Mvbcnd
L=3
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
model=nfet_01v8_lvt
spiceprefix=X
}
T {weak diode, 0.85 v keeps the sink 0.1 v
out of triode} 1535 345 0 1 0.2 0.2 {}
C {lab_wire.sym} 1550 0 0 0 {name=l25 sig_type=std_logic lab=vbcn}
C {gnd.sym} 1550 330 0 0 {name=l26 lab=vss global=false}
C {lab_pin.sym} 1510 -300 0 0 {name=l27 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1610 240 0 1 {name=l28 sig_type=std_logic lab=vbcn}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1820 -300 0 1 {name=Mcbp
L=4.2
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
T {weak diode sets the fold node near 1.3 v} 1785 -255 0 1 0.2 0.2 {}
C {vdd.sym} 1800 -330 0 0 {name=l29 lab=vdd global=false}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1780 300 0 0 {name=Mcbn
L=2.2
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
body=vss
model=nfet_01v8_lvt
spiceprefix=X
}
T {2.5 uA} 1815 345 0 0 0.2 0.2 {}
C {lab_wire.sym} 1800 0 0 0 {name=l30 sig_type=std_logic lab=vcasp}
C {gnd.sym} 1800 330 0 0 {name=l31 lab=vss global=false}
C {lab_pin.sym} 1860 -240 0 1 {name=l32 sig_type=std_logic lab=vcasp}
C {lab_pin.sym} 1760 300 0 0 {name=l33 sig_type=std_logic lab=nbias}
T {fold and class-AB output} 2050 -440 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2130 -300 0 0 {name=Mfold
L=0.5
W=96
nf=48
mult=1
ad=13.92
pd=109.92
as=14.5
ps=114.5
nrd=0
nrs=0
sa=0 sb=0 sd=0
body=vdd
model=pfet_01v8_lvt
spiceprefix=X
}
T {255 uA in both ranges, 5 uA a finger} 2165 -255 0 0 0.2 0.2 {}
C {vdd.sym} 2150 -330 0 0 {name=l34 lab=vdd global=false}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2130 -200 0 0 {name=Mcas
L=0.5
W=30
nf=6
mult=1
ad=4.35
pd=31.74
as=5.8
ps=42.32
nrd=0
nrs=0
sa=0 sb=0 sd=0
body=vdd
model=pfet_01v8_lvt
spiceprefix=X
}
T {fold cascode} 2165 -155 0 0 0.2 0.2 {}
C {lab_wire.sym} 2150 -250 0 0 {name=l35 sig_type=std_logic lab=fold}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2130 150 0 0 {name=Mbotc
L=0.5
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
T {cascode, keeps the loop node impedance
high} 2165 195 0 0 0.2 0.2 {}
C {lab_wire.sym} 2150 -25 0 0 {name=l36 sig_type=std_logic lab=x}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2130 300 0 0 {name=Mbot
L=2.2
W=80
nf=20
mult=1
ad=11.6
pd=85.8
as=12.76
ps=94.38
nrd=0
nrs=0
sa=0 sb=0 sd=0
body=vss
model=nfet_01v8_lvt
spiceprefix=X
}
T {50 uA loop node sink} 2165 345 0 0 0.2 0.2 {}
C {lab_wire.sym} 2150 225 0 0 {name=l37 sig_type=std_logic lab=botc}
C {gnd.sym} 2150 330 0 0 {name=l38 lab=vss global=false}
C {lab_pin.sym} 2110 -300 0 0 {name=l39 sig_type=std_logic lab=frefl}
C {lab_pin.sym} 2110 -200 0 0 {name=l40 sig_type=std_logic lab=vcasp}
C {lab_pin.sym} 2110 150 0 0 {name=l41 sig_type=std_logic lab=vbcn}
C {iopin.sym} 2060 -225 0 1 {name=p6 lab=fold}
C {sky130_fd_pr/res_high_po.sym} 1990 300 3 0 {name=Rnb
W=1.41
L=300
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1990 320 3 0 {name=l42 sig_type=std_logic lab=vss}
T {about 70 k} 1965 350 0 0 0.2 0.2 {}
C {lab_pin.sym} 1960 300 0 0 {name=l43 sig_type=std_logic lab=nbias}
C {lab_wire.sym} 2050 300 0 0 {name=l44 sig_type=std_logic lab=nbiasl}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2070 380 0 0 {name=Cnb model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
T {with rnb, filters the sink's reference
noise} 1900 440 0 0 0.2 0.2 {}
C {gnd.sym} 2070 410 0 0 {name=l45 lab=vss global=false}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2380 -300 0 0 {name=Mtop
L=2.2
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
model=pfet_01v8_lvt
spiceprefix=X
}
T {5 uA floating pair current, no room for a
cascode below the source device} 2415 -255 0 0 0.2 0.2 {}
C {vdd.sym} 2400 -330 0 0 {name=l46 lab=vdd global=false}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2380 0 0 0 {name=Mfn
L=0.15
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
body=vss
model=nfet_01v8_lvt
spiceprefix=X
}
T {floating pair} 2415 45 0 0 0.2 0.2 {}
C {lab_wire.sym} 2400 -150 0 0 {name=l47 sig_type=std_logic lab=y}
C {lab_pin.sym} 2360 -300 0 0 {name=l48 sig_type=std_logic lab=ib}
C {lab_pin.sym} 2360 0 0 0 {name=l49 sig_type=std_logic lab=vbn}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2640 0 0 1 {name=Mfp
L=0.35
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
model=pfet_01v8_lvt
spiceprefix=X
}
T {floating pair} 2605 45 0 1 0.2 0.2 {}
C {lab_pin.sym} 2660 0 0 1 {name=l50 sig_type=std_logic lab=vbp}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2980 -150 0 0 {name=Mp
L=0.35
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
body=vdd
model=pfet_01v8_lvt
spiceprefix=X
}
T {source device for 0.35 mA peak at ss cold,
small so that y stays fast} 3015 -105 0 0 0.2 0.2 {}
C {vdd.sym} 3000 -180 0 0 {name=l51 lab=vdd global=false}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2980 150 0 0 {name=Mn
L=0.15
W=120
nf=24
mult=1
ad=17.4
pd=126.96
as=18.85
ps=137.54
nrd=0
nrs=0
sa=0 sb=0 sd=0
body=vss
model=nfet_01v8_lvt
spiceprefix=X
}
T {sink device} 3015 195 0 0 0.2 0.2 {}
C {lab_wire.sym} 3000 0 0 0 {name=l52 sig_type=std_logic lab=cm}
C {gnd.sym} 3000 180 0 0 {name=l53 lab=vss global=false}
C {sky130_fd_pr/res_high_po.sym} 2900 260 0 0 {name=Rz
W=1.41
L=3
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2880 260 0 0 {name=l54 sig_type=std_logic lab=vss}
T {lead zero near the loop crossover} 2920 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3100 250 2 0 {name=Cx model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
T {miller, sized for every shunt arm on cm
(state 15), which moves the crossover down
to 230 to 590 mhz} 3120 250 0 0 0.2 0.2 {}
C {lab_wire.sym} 3000 340 0 0 {name=l55 sig_type=std_logic lab=xz}
C {iopin.sym} 3200 0 0 0 {name=p4 lab=cm}
T {slow loop} -100 660 0 0 0.4 0.4 {}
C {iopin.sym} -200 780 0 1 {name=p3 lab=vocm}
C {lab_pin.sym} -120 780 0 1 {name=l56 sig_type=std_logic lab=vocm}
C {sky130_fd_pr/res_high_po.sym} 0 900 0 0 {name=Rtop[9:1]
W=1.41
L=24.85
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} -20 900 0 0 {name=l57 sig_type=std_logic lab=vss}
T {6 k unit} 20 925 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 840 0 1 {name=l58 sig_type=std_logic lab=dt[8..1],vocm}
C {lab_pin.sym} 0 960 0 1 {name=l59 sig_type=std_logic lab=tap,dt[8..1]}
C {sky130_fd_pr/res_high_po.sym} 0 1150 0 0 {name=Rbot[7:1]
W=1.41
L=24.85
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} -20 1150 0 0 {name=l60 sig_type=std_logic lab=vss}
T {6 k unit} 20 1175 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1090 0 1 {name=l61 sig_type=std_logic lab=db[6..1],tap}
C {lab_pin.sym} 0 1210 0 1 {name=l62 sig_type=std_logic lab=vss,db[6..1]}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1150 0 0 {name=Ctap model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
T {with the 16 k divider, pole near 2.4 mhz} 320 1180 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 1060 0 0 {name=l63 sig_type=std_logic lab=tap}
C {gnd.sym} 300 1180 0 0 {name=l64 lab=vss global=false}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 805 800 0 0 {name=Mtail
L=2.2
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
model=pfet_01v8_lvt
spiceprefix=X
}
T {about 1.2 uA, slow loop} 860 780 0 0 0.2 0.2 {}
C {vdd.sym} 825 770 0 0 {name=l65 lab=vdd global=false}
C {lab_pin.sym} 785 800 0 0 {name=l66 sig_type=std_logic lab=ib}
C {lab_wire.sym} 740 880 0 0 {name=l67 sig_type=std_logic lab=otail}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 630 950 0 0 {name=Mo1
L=4.2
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
body=vdd
model=pfet_01v8_lvt
spiceprefix=X
}
T {336 um2 for 0.6 mv sigma, low vt keeps the
tail out of triode at ss cold} 420 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 670 1250 0 1 {name=Mona
L=16.8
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
model=nfet_01v8
spiceprefix=X
}
T {low gm load, keeps its noise below the
pair's} 635 1295 0 1 0.2 0.2 {}
C {lab_wire.sym} 650 1100 0 0 {name=l68 sig_type=std_logic lab=oa}
C {gnd.sym} 650 1280 0 0 {name=l69 lab=vss global=false}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1020 950 0 1 {name=Mo2
L=4.2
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
body=vdd
model=pfet_01v8_lvt
spiceprefix=X
}
T {336 um2 for 0.6 mv sigma} 1060 995 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 980 1250 0 0 {name=Monb
L=16.8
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
model=nfet_01v8
spiceprefix=X
}
T {low gm load, keeps its noise below the
pair's} 1015 1295 0 0 0.2 0.2 {}
C {lab_wire.sym} 1000 1100 0 0 {name=l70 sig_type=std_logic lab=o1}
C {gnd.sym} 1000 1280 0 0 {name=l71 lab=vss global=false}
C {lab_pin.sym} 1040 950 0 1 {name=l72 sig_type=std_logic lab=tap}
C {sky130_fd_pr/res_high_po.sym} 500 950 3 0 {name=Rsen
W=1.41
L=85
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 500 970 3 0 {name=l73 sig_type=std_logic lab=vss}
T {keeps the pair's gate load off cm} 420 880 0 0 0.2 0.2 {}
C {lab_pin.sym} 470 950 0 0 {name=l74 sig_type=std_logic lab=cm}
C {lab_wire.sym} 580 950 0 0 {name=l75 sig_type=std_logic lab=sense}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1430 800 0 0 {name=Mlsb
L=2.2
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
model=pfet_01v8_lvt
spiceprefix=X
}
T {5 uA} 1465 845 0 0 0.2 0.2 {}
C {vdd.sym} 1450 770 0 0 {name=l76 lab=vdd global=false}
C {sky130_fd_pr/nfet3_01v8.sym} 1430 1250 0 0 {name=Mcs
L=2.05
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
model=nfet_01v8
spiceprefix=X
}
T {second stage, same density as the load} 1465 1295 0 0 0.2 0.2 {}
C {lab_wire.sym} 1450 1025 0 0 {name=l77 sig_type=std_logic lab=g1}
C {gnd.sym} 1450 1280 0 0 {name=l78 lab=vss global=false}
C {lab_pin.sym} 1410 800 0 0 {name=l79 sig_type=std_logic lab=ib}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1080 3 0 {name=Co model=cap_mim_m3_1 W=63 L=63 MF=1 spiceprefix=X}
T {miller, slow loop crossover near 0.2 mhz} 1160 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1650 1010 0 0 {name=Cg model=cap_mim_m3_1 W=63 L=63 MF=1 spiceprefix=X}
T {holds the follower gate, and its kT/C sets
the slow loop's noise on cm} 1670 1060 0 0 0.2 0.2 {}
C {gnd.sym} 1650 1040 0 0 {name=l80 lab=vss global=false}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1880 1050 0 0 {name=M1
L=0.25
W=60
nf=6
mult=1
ad=8.7
pd=61.74
as=11.6
ps=82.32
nrd=0
nrs=0
sa=0 sb=0 sd=0
body=vss
model=nfet_01v8_lvt
spiceprefix=X
}
T {follower, 0.25 um cuts its drain
conductance on the fold node} 1915 1095 0 0 0.2 0.2 {}
C {iopin.sym} 1900 940 0 0 {name=p5 lab=follower}
C {lab_pin.sym} 1900 1150 0 1 {name=l81 sig_type=std_logic lab=cm}
