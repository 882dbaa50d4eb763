v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 30 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 60 0 0 {name=p3 lab=vocm}
C {iopin.sym} -200 90 0 0 {name=p4 lab=cm}
C {iopin.sym} -200 120 0 0 {name=p5 lab=follower}
C {iopin.sym} -200 150 0 0 {name=p6 lab=fold}
C {iopin.sym} -200 180 0 0 {name=p7 lab=lp}
C {iopin.sym} -200 210 0 0 {name=p8 lab=ib}
T {lp is left open, because one bias meets the cm targets in both ranges and gives cm one impedance} -200 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=Mib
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 30 0 0 {name=l9 sig_type=std_logic lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l10 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 -30 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 40 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
N 20 0 40 0 {lab=vdd}
T {10 uA diode, 2.5 uA a finger, current mirrors keep its 2.2 um length} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 0 0 0 {name=Mnref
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 380 30 0 0 {name=l13 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 340 0 0 0 {name=l14 sig_type=std_logic lab=ib}
C {lab_pin.sym} 380 -30 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
N 380 0 400 0 {lab=vdd}
T {10 uA into the nfet diode} 420 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 0 0 0 {name=Mnb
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 740 -30 0 0 {name=l17 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 700 0 0 0 {name=l18 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 740 30 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 0 0 0 {name=l20 sig_type=std_logic lab=vss}
N 740 0 760 0 {lab=vss}
T {nfet diode, 2.5 uA a finger} 780 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 0 0 0 {name=Mfrefn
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1100 -30 0 0 {name=l21 sig_type=std_logic lab=fref}
C {lab_pin.sym} 1060 0 0 0 {name=l22 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1100 30 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 0 0 0 {name=l24 sig_type=std_logic lab=vss}
N 1100 0 1120 0 {lab=vss}
T {10 uA into the fold diode} 1140 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 0 0 0 {name=Mfref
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1460 30 0 0 {name=l25 sig_type=std_logic lab=fref}
C {lab_pin.sym} 1420 0 0 0 {name=l26 sig_type=std_logic lab=fref}
C {lab_pin.sym} 1460 -30 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 0 0 0 {name=l28 sig_type=std_logic lab=vdd}
N 1460 0 1480 0 {lab=vdd}
T {fold diode, 5 uA a finger like the fold source} 1500 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 0 0 0 {name=Mfold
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1820 30 0 0 {name=l29 sig_type=std_logic lab=fold}
C {lab_pin.sym} 1780 0 0 0 {name=l30 sig_type=std_logic lab=frefl}
C {lab_pin.sym} 1820 -30 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1840 0 0 0 {name=l32 sig_type=std_logic lab=vdd}
N 1820 0 1840 0 {lab=vdd}
T {255 uA in both ranges, 5 uA a finger} 1860 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=Rfref
W=1.41
L=300
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 170 0 0 {name=l33 sig_type=std_logic lab=fref}
C {lab_pin.sym} 0 230 0 0 {name=l34 sig_type=std_logic lab=frefl}
C {lab_pin.sym} -20 200 0 0 {name=l35 sig_type=std_logic lab=vss}
T {about 70 k} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 200 0 0 {name=Cfref model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {lab_pin.sym} 360 170 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 230 0 0 {name=l37 sig_type=std_logic lab=frefl}
T {with rfref, filters the fold reference noise above 1 mhz} 420 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 200 0 0 {name=Mtop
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 740 230 0 0 {name=l38 sig_type=std_logic lab=y}
C {lab_pin.sym} 700 200 0 0 {name=l39 sig_type=std_logic lab=ib}
C {lab_pin.sym} 740 170 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 200 0 0 {name=l41 sig_type=std_logic lab=vdd}
N 740 200 760 200 {lab=vdd}
T {5 uA floating pair current, no room for a cascode below the source device} 780 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 200 0 0 {name=Mbot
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1100 170 0 0 {name=l42 sig_type=std_logic lab=botc}
C {lab_pin.sym} 1060 200 0 0 {name=l43 sig_type=std_logic lab=nbiasl}
C {lab_pin.sym} 1100 230 0 0 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 200 0 0 {name=l45 sig_type=std_logic lab=vss}
N 1100 200 1120 200 {lab=vss}
T {50 uA loop node sink} 1140 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1440 200 0 0 {name=Rnb
W=1.41
L=300
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1440 170 0 0 {name=l46 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1440 230 0 0 {name=l47 sig_type=std_logic lab=nbiasl}
C {lab_pin.sym} 1420 200 0 0 {name=l48 sig_type=std_logic lab=vss}
T {about 70 k} 1500 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 200 0 0 {name=Cnb model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 170 0 0 {name=l49 sig_type=std_logic lab=nbiasl}
C {lab_pin.sym} 1800 230 0 0 {name=l50 sig_type=std_logic lab=vss}
T {with rnb, filters the sink's reference noise} 1860 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=Mbotc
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 370 0 0 {name=l51 sig_type=std_logic lab=x}
C {lab_pin.sym} -20 400 0 0 {name=l52 sig_type=std_logic lab=vbcn}
C {lab_pin.sym} 20 430 0 0 {name=l53 sig_type=std_logic lab=botc}
C {lab_pin.sym} 40 400 0 0 {name=l54 sig_type=std_logic lab=vss}
N 20 400 40 400 {lab=vss}
T {cascode, keeps the loop node impedance high} 60 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 400 0 0 {name=Mvbcn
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 380 430 0 0 {name=l55 sig_type=std_logic lab=vbcn}
C {lab_pin.sym} 340 400 0 0 {name=l56 sig_type=std_logic lab=ib}
C {lab_pin.sym} 380 370 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 400 0 0 {name=l58 sig_type=std_logic lab=vdd}
N 380 400 400 400 {lab=vdd}
T {2.5 uA} 420 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 400 0 0 {name=Mvbcnd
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 740 370 0 0 {name=l59 sig_type=std_logic lab=vbcn}
C {lab_pin.sym} 700 400 0 0 {name=l60 sig_type=std_logic lab=vbcn}
C {lab_pin.sym} 740 430 0 0 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 400 0 0 {name=l62 sig_type=std_logic lab=vss}
N 740 400 760 400 {lab=vss}
T {weak diode, 0.85 v keeps the sink 0.1 v out of triode} 780 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 400 0 0 {name=Mcbn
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1100 370 0 0 {name=l63 sig_type=std_logic lab=vcasp}
C {lab_pin.sym} 1060 400 0 0 {name=l64 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1100 430 0 0 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 400 0 0 {name=l66 sig_type=std_logic lab=vss}
N 1100 400 1120 400 {lab=vss}
T {2.5 uA} 1140 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 400 0 0 {name=Mcbp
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1460 430 0 0 {name=l67 sig_type=std_logic lab=vcasp}
C {lab_pin.sym} 1420 400 0 0 {name=l68 sig_type=std_logic lab=vcasp}
C {lab_pin.sym} 1460 370 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 400 0 0 {name=l70 sig_type=std_logic lab=vdd}
N 1460 400 1480 400 {lab=vdd}
T {weak diode sets the fold node near 1.3 v} 1500 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 400 0 0 {name=M1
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1820 370 0 0 {name=l71 sig_type=std_logic lab=follower}
C {lab_pin.sym} 1780 400 0 0 {name=l72 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1820 430 0 0 {name=l73 sig_type=std_logic lab=cm}
C {lab_pin.sym} 1840 400 0 0 {name=l74 sig_type=std_logic lab=vss}
N 1820 400 1840 400 {lab=vss}
T {follower, 0.25 um cuts its drain conductance on the fold node} 1860 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=Mcas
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 630 0 0 {name=l75 sig_type=std_logic lab=x}
C {lab_pin.sym} -20 600 0 0 {name=l76 sig_type=std_logic lab=vcasp}
C {lab_pin.sym} 20 570 0 0 {name=l77 sig_type=std_logic lab=fold}
C {lab_pin.sym} 40 600 0 0 {name=l78 sig_type=std_logic lab=vdd}
N 20 600 40 600 {lab=vdd}
T {fold cascode} 60 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 600 0 0 {name=Mn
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 380 570 0 0 {name=l79 sig_type=std_logic lab=cm}
C {lab_pin.sym} 340 600 0 0 {name=l80 sig_type=std_logic lab=x}
C {lab_pin.sym} 380 630 0 0 {name=l81 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 600 0 0 {name=l82 sig_type=std_logic lab=vss}
N 380 600 400 600 {lab=vss}
T {sink device} 420 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 600 0 0 {name=Mp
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 740 630 0 0 {name=l83 sig_type=std_logic lab=cm}
C {lab_pin.sym} 700 600 0 0 {name=l84 sig_type=std_logic lab=y}
C {lab_pin.sym} 740 570 0 0 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 600 0 0 {name=l86 sig_type=std_logic lab=vdd}
N 740 600 760 600 {lab=vdd}
T {source device for 0.35 mA peak at ss cold, small so that y stays fast} 780 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 600 0 0 {name=Mfn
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1100 570 0 0 {name=l87 sig_type=std_logic lab=y}
C {lab_pin.sym} 1060 600 0 0 {name=l88 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1100 630 0 0 {name=l89 sig_type=std_logic lab=x}
C {lab_pin.sym} 1120 600 0 0 {name=l90 sig_type=std_logic lab=vss}
N 1100 600 1120 600 {lab=vss}
T {floating pair} 1140 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 600 0 0 {name=Mfp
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1460 630 0 0 {name=l91 sig_type=std_logic lab=x}
C {lab_pin.sym} 1420 600 0 0 {name=l92 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1460 570 0 0 {name=l93 sig_type=std_logic lab=y}
C {lab_pin.sym} 1480 600 0 0 {name=l94 sig_type=std_logic lab=vdd}
N 1460 600 1480 600 {lab=vdd}
T {floating pair} 1500 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 600 0 0 {name=Msn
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1820 630 0 0 {name=l95 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1780 600 0 0 {name=l96 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1820 570 0 0 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1840 600 0 0 {name=l98 sig_type=std_logic lab=vdd}
N 1820 600 1840 600 {lab=vdd}
T {2.5 uA} 1860 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 800 0 0 {name=Mfnr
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 770 0 0 {name=l99 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -20 800 0 0 {name=l100 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 830 0 0 {name=l101 sig_type=std_logic lab=nmid}
C {lab_pin.sym} 40 800 0 0 {name=l102 sig_type=std_logic lab=vss}
N 20 800 40 800 {lab=vss}
T {copy of the floating nfet} 60 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 800 0 0 {name=Mnr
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 380 770 0 0 {name=l103 sig_type=std_logic lab=nmid}
C {lab_pin.sym} 340 800 0 0 {name=l104 sig_type=std_logic lab=nmid}
C {lab_pin.sym} 380 830 0 0 {name=l105 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 800 0 0 {name=l106 sig_type=std_logic lab=vss}
N 380 800 400 800 {lab=vss}
T {copy of the sink device at a third of its density, which starves the floating nfet (0.2 uA) and keeps y from following x} 420 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 800 0 0 {name=Msp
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 740 770 0 0 {name=l107 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 700 800 0 0 {name=l108 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 740 830 0 0 {name=l109 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 800 0 0 {name=l110 sig_type=std_logic lab=vss}
N 740 800 760 800 {lab=vss}
T {2.5 uA} 780 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 800 0 0 {name=Mfpr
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1100 830 0 0 {name=l111 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1060 800 0 0 {name=l112 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1100 770 0 0 {name=l113 sig_type=std_logic lab=pmid}
C {lab_pin.sym} 1120 800 0 0 {name=l114 sig_type=std_logic lab=vdd}
N 1100 800 1120 800 {lab=vdd}
T {copy of the floating pfet} 1140 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 800 0 0 {name=Mpr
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1460 830 0 0 {name=l115 sig_type=std_logic lab=pmid}
C {lab_pin.sym} 1420 800 0 0 {name=l116 sig_type=std_logic lab=pmid}
C {lab_pin.sym} 1460 770 0 0 {name=l117 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 800 0 0 {name=l118 sig_type=std_logic lab=vdd}
N 1460 800 1480 800 {lab=vdd}
T {sets the source device near 25 uA} 1500 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 800 0 0 {name=Rz
W=1.41
L=3
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1800 770 0 0 {name=l119 sig_type=std_logic lab=x}
C {lab_pin.sym} 1800 830 0 0 {name=l120 sig_type=std_logic lab=xz}
C {lab_pin.sym} 1780 800 0 0 {name=l121 sig_type=std_logic lab=vss}
T {lead zero near the loop crossover} 1860 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1000 0 0 {name=Cx model=cap_mim_m3_1 W=13 L=13 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 970 0 0 {name=l122 sig_type=std_logic lab=xz}
C {lab_pin.sym} 0 1030 0 0 {name=l123 sig_type=std_logic lab=cm}
T {miller, crossover near 0.5 ghz} 60 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 360 1000 0 0 {name=Rtop1
W=1.41
L=24.85
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 360 970 0 0 {name=l124 sig_type=std_logic lab=vocm}
C {lab_pin.sym} 360 1030 0 0 {name=l125 sig_type=std_logic lab=dt1}
C {lab_pin.sym} 340 1000 0 0 {name=l126 sig_type=std_logic lab=vss}
T {6 k unit} 420 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 1000 0 0 {name=Rtop2
W=1.41
L=24.85
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 720 970 0 0 {name=l127 sig_type=std_logic lab=dt1}
C {lab_pin.sym} 720 1030 0 0 {name=l128 sig_type=std_logic lab=dt2}
C {lab_pin.sym} 700 1000 0 0 {name=l129 sig_type=std_logic lab=vss}
T {6 k unit} 780 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1080 1000 0 0 {name=Rtop3
W=1.41
L=24.85
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1080 970 0 0 {name=l130 sig_type=std_logic lab=dt2}
C {lab_pin.sym} 1080 1030 0 0 {name=l131 sig_type=std_logic lab=dt3}
C {lab_pin.sym} 1060 1000 0 0 {name=l132 sig_type=std_logic lab=vss}
T {6 k unit} 1140 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1440 1000 0 0 {name=Rtop4
W=1.41
L=24.85
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1440 970 0 0 {name=l133 sig_type=std_logic lab=dt3}
C {lab_pin.sym} 1440 1030 0 0 {name=l134 sig_type=std_logic lab=dt4}
C {lab_pin.sym} 1420 1000 0 0 {name=l135 sig_type=std_logic lab=vss}
T {6 k unit} 1500 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 1000 0 0 {name=Rtop5
W=1.41
L=24.85
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1800 970 0 0 {name=l136 sig_type=std_logic lab=dt4}
C {lab_pin.sym} 1800 1030 0 0 {name=l137 sig_type=std_logic lab=dt5}
C {lab_pin.sym} 1780 1000 0 0 {name=l138 sig_type=std_logic lab=vss}
T {6 k unit} 1860 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1200 0 0 {name=Rtop6
W=1.41
L=24.85
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 1170 0 0 {name=l139 sig_type=std_logic lab=dt5}
C {lab_pin.sym} 0 1230 0 0 {name=l140 sig_type=std_logic lab=dt6}
C {lab_pin.sym} -20 1200 0 0 {name=l141 sig_type=std_logic lab=vss}
T {6 k unit} 60 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 360 1200 0 0 {name=Rtop7
W=1.41
L=24.85
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 360 1170 0 0 {name=l142 sig_type=std_logic lab=dt6}
C {lab_pin.sym} 360 1230 0 0 {name=l143 sig_type=std_logic lab=dt7}
C {lab_pin.sym} 340 1200 0 0 {name=l144 sig_type=std_logic lab=vss}
T {6 k unit} 420 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 1200 0 0 {name=Rtop8
W=1.41
L=24.85
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 720 1170 0 0 {name=l145 sig_type=std_logic lab=dt7}
C {lab_pin.sym} 720 1230 0 0 {name=l146 sig_type=std_logic lab=dt8}
C {lab_pin.sym} 700 1200 0 0 {name=l147 sig_type=std_logic lab=vss}
T {6 k unit} 780 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1080 1200 0 0 {name=Rtop9
W=1.41
L=24.85
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1080 1170 0 0 {name=l148 sig_type=std_logic lab=dt8}
C {lab_pin.sym} 1080 1230 0 0 {name=l149 sig_type=std_logic lab=tap}
C {lab_pin.sym} 1060 1200 0 0 {name=l150 sig_type=std_logic lab=vss}
T {6 k unit} 1140 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1440 1200 0 0 {name=Rbot1
W=1.41
L=24.85
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1440 1170 0 0 {name=l151 sig_type=std_logic lab=tap}
C {lab_pin.sym} 1440 1230 0 0 {name=l152 sig_type=std_logic lab=db1}
C {lab_pin.sym} 1420 1200 0 0 {name=l153 sig_type=std_logic lab=vss}
T {6 k unit} 1500 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 1200 0 0 {name=Rbot2
W=1.41
L=24.85
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1800 1170 0 0 {name=l154 sig_type=std_logic lab=db1}
C {lab_pin.sym} 1800 1230 0 0 {name=l155 sig_type=std_logic lab=db2}
C {lab_pin.sym} 1780 1200 0 0 {name=l156 sig_type=std_logic lab=vss}
T {6 k unit} 1860 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1400 0 0 {name=Rbot3
W=1.41
L=24.85
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 1370 0 0 {name=l157 sig_type=std_logic lab=db2}
C {lab_pin.sym} 0 1430 0 0 {name=l158 sig_type=std_logic lab=db3}
C {lab_pin.sym} -20 1400 0 0 {name=l159 sig_type=std_logic lab=vss}
T {6 k unit} 60 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 360 1400 0 0 {name=Rbot4
W=1.41
L=24.85
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 360 1370 0 0 {name=l160 sig_type=std_logic lab=db3}
C {lab_pin.sym} 360 1430 0 0 {name=l161 sig_type=std_logic lab=db4}
C {lab_pin.sym} 340 1400 0 0 {name=l162 sig_type=std_logic lab=vss}
T {6 k unit} 420 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 1400 0 0 {name=Rbot5
W=1.41
L=24.85
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 720 1370 0 0 {name=l163 sig_type=std_logic lab=db4}
C {lab_pin.sym} 720 1430 0 0 {name=l164 sig_type=std_logic lab=db5}
C {lab_pin.sym} 700 1400 0 0 {name=l165 sig_type=std_logic lab=vss}
T {6 k unit} 780 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1080 1400 0 0 {name=Rbot6
W=1.41
L=24.85
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1080 1370 0 0 {name=l166 sig_type=std_logic lab=db5}
C {lab_pin.sym} 1080 1430 0 0 {name=l167 sig_type=std_logic lab=db6}
C {lab_pin.sym} 1060 1400 0 0 {name=l168 sig_type=std_logic lab=vss}
T {6 k unit} 1140 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1440 1400 0 0 {name=Rbot7
W=1.41
L=24.85
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1440 1370 0 0 {name=l169 sig_type=std_logic lab=db6}
C {lab_pin.sym} 1440 1430 0 0 {name=l170 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 1400 0 0 {name=l171 sig_type=std_logic lab=vss}
T {6 k unit} 1500 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1400 0 0 {name=Ctap model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 1370 0 0 {name=l172 sig_type=std_logic lab=tap}
C {lab_pin.sym} 1800 1430 0 0 {name=l173 sig_type=std_logic lab=vss}
T {with the 16 k divider, pole near 2.4 mhz} 1860 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1600 0 0 {name=Rsen
W=1.41
L=85
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 1570 0 0 {name=l174 sig_type=std_logic lab=cm}
C {lab_pin.sym} 0 1630 0 0 {name=l175 sig_type=std_logic lab=sense}
C {lab_pin.sym} -20 1600 0 0 {name=l176 sig_type=std_logic lab=vss}
T {keeps the pair's gate load off cm} 60 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 1600 0 0 {name=Mtail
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 380 1630 0 0 {name=l177 sig_type=std_logic lab=otail}
C {lab_pin.sym} 340 1600 0 0 {name=l178 sig_type=std_logic lab=ib}
C {lab_pin.sym} 380 1570 0 0 {name=l179 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 1600 0 0 {name=l180 sig_type=std_logic lab=vdd}
N 380 1600 400 1600 {lab=vdd}
T {about 1.2 uA, slow loop} 420 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 1600 0 0 {name=Mo1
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 740 1630 0 0 {name=l181 sig_type=std_logic lab=oa}
C {lab_pin.sym} 700 1600 0 0 {name=l182 sig_type=std_logic lab=sense}
C {lab_pin.sym} 740 1570 0 0 {name=l183 sig_type=std_logic lab=otail}
C {lab_pin.sym} 760 1600 0 0 {name=l184 sig_type=std_logic lab=vdd}
N 740 1600 760 1600 {lab=vdd}
T {336 um2 for 0.6 mv sigma, low vt keeps the tail out of triode at ss cold} 780 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 1600 0 0 {name=Mo2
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1100 1630 0 0 {name=l185 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1060 1600 0 0 {name=l186 sig_type=std_logic lab=tap}
C {lab_pin.sym} 1100 1570 0 0 {name=l187 sig_type=std_logic lab=otail}
C {lab_pin.sym} 1120 1600 0 0 {name=l188 sig_type=std_logic lab=vdd}
N 1100 1600 1120 1600 {lab=vdd}
T {336 um2 for 0.6 mv sigma} 1140 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1600 0 0 {name=Mona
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1460 1570 0 0 {name=l189 sig_type=std_logic lab=oa}
C {lab_pin.sym} 1420 1600 0 0 {name=l190 sig_type=std_logic lab=oa}
C {lab_pin.sym} 1460 1630 0 0 {name=l191 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 1600 0 0 {name=l192 sig_type=std_logic lab=vss}
N 1460 1600 1480 1600 {lab=vss}
T {low gm load, keeps its noise below the pair's} 1500 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1600 0 0 {name=Monb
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 1570 0 0 {name=l193 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1780 1600 0 0 {name=l194 sig_type=std_logic lab=oa}
C {lab_pin.sym} 1820 1630 0 0 {name=l195 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1840 1600 0 0 {name=l196 sig_type=std_logic lab=vss}
N 1820 1600 1840 1600 {lab=vss}
T {low gm load, keeps its noise below the pair's} 1860 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1800 0 0 {name=Mlsb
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 1830 0 0 {name=l197 sig_type=std_logic lab=g1}
C {lab_pin.sym} -20 1800 0 0 {name=l198 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 1770 0 0 {name=l199 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 40 1800 0 0 {name=l200 sig_type=std_logic lab=vdd}
N 20 1800 40 1800 {lab=vdd}
T {5 uA} 60 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1800 0 0 {name=Mcs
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 380 1770 0 0 {name=l201 sig_type=std_logic lab=g1}
C {lab_pin.sym} 340 1800 0 0 {name=l202 sig_type=std_logic lab=o1}
C {lab_pin.sym} 380 1830 0 0 {name=l203 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 1800 0 0 {name=l204 sig_type=std_logic lab=vss}
N 380 1800 400 1800 {lab=vss}
T {second stage, same density as the load} 420 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 1800 0 0 {name=Co model=cap_mim_m3_1 W=63 L=63 MF=1 spiceprefix=X}
C {lab_pin.sym} 720 1770 0 0 {name=l205 sig_type=std_logic lab=o1}
C {lab_pin.sym} 720 1830 0 0 {name=l206 sig_type=std_logic lab=g1}
T {miller, slow loop crossover near 0.2 mhz} 780 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 1800 0 0 {name=Cg model=cap_mim_m3_1 W=63 L=63 MF=1 spiceprefix=X}
C {lab_pin.sym} 1080 1770 0 0 {name=l207 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1080 1830 0 0 {name=l208 sig_type=std_logic lab=vss}
T {holds the follower gate, and its kT/C sets the slow loop's noise on cm} 1140 1840 0 0 0.2 0.2 {}
