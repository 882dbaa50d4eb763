v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {1k source, 2 units in parallel} 40 -70 0 0 0.2 0.2 {}
T {r1 62.52 ohm each side} 260 -70 0 0 0.2 0.2 {}
T {r1 266.7 ohm each side} 1100 -70 0 0 0.2 0.2 {}
T {r1 495.4 ohm each side} 1940 -70 0 0 0.2 0.2 {}
T {r1 46.53 ohm each side} 3380 -70 0 0 0.2 0.2 {}
T {2.65 ohm at tt, sized by thd against capacitance, 16 fingers of 20 um} 1520 -200 0 0 0.2 0.2 {}
T {1k, rg x cg of every bit as in the 320 um switch} 1580 -330 0 0 0.2 0.2 {}
T {2.65 ohm at tt, sized by thd against capacitance, 16 fingers of 20 um} 2660 -200 0 0 0.2 0.2 {}
T {1k, rg x cg of every bit as in the 320 um switch} 2720 -330 0 0 0.2 0.2 {}
T {r2 4401 ohm} 380 400 0 0 0.2 0.2 {}
T {28.3 ohm at tt, 0.64% of arm} 660 710 0 0 0.2 0.2 {}
T {8k for 30 um} 380 710 0 0 0.2 0.2 {}
T {r2 2445 ohm} 1220 300 0 0 0.2 0.2 {}
T {14.1 ohm at tt, 0.58% of arm} 1500 710 0 0 0.2 0.2 {}
T {4k for 60 um} 1220 710 0 0 0.2 0.2 {}
T {r2 1119 ohm, trim branches in parallel} 1950 350 0 0 0.2 0.2 {}
T {7.1 ohm at tt, 0.63% of arm} 2340 710 0 0 0.2 0.2 {}
T {2k for 120 um} 2060 710 0 0 0.2 0.2 {}
T {0.05 db branch 7.802e+04 ohm} 2540 590 0 0 0.2 0.2 {}
T {0.1 db branch 3.868e+04 ohm} 2780 590 0 0 0.2 0.2 {}
T {0.2 db branch 1.901e+04 ohm} 3020 590 0 0 0.2 0.2 {}
T {trim switches 437 ohm, 0.56% to 2.3% of branch} 3120 220 0 0 0.2 0.2 {}
T {r2 2112 ohm} 3300 300 0 0 0.2 0.2 {}
T {14.1 ohm at tt, 0.67% of arm} 3580 710 0 0 0.2 0.2 {}
T {4k for 60 um} 3300 710 0 0 0.2 0.2 {}
T {1k termination, 2 units in parallel} 3840 310 0 0 0.2 0.2 {}
T {drives the next inverter only} 340 1120 0 0 0.2 0.2 {}
T {shunt gate, small against rg} 540 1120 0 0 0.2 0.2 {}
T {series gate, small against 1k} 1180 1120 0 0 0.2 0.2 {}
T {shunt gate, small against rg} 1380 1120 0 0 0.2 0.2 {}
T {series gate, small against 1k} 2020 1120 0 0 0.2 0.2 {}
T {shunt gate, small against rg} 2220 1120 0 0 0.2 0.2 {}
T {drives the next inverter only} 3260 1120 0 0 0.2 0.2 {}
T {shunt gate, small against rg} 3460 1120 0 0 0.2 0.2 {}
T {static trim gates} 2480 1120 0 0 0.2 0.2 {}
T {1 dB bit} 260 -480 0 0 0.5 0.5 {}
T {4 dB bit} 1100 -480 0 0 0.5 0.5 {}
T {8 dB bit and its trim} 1940 -480 0 0 0.5 0.5 {}
T {2 dB bit} 3380 -480 0 0 0.5 0.5 {}
N 0 0 70 0 {}
N 130 0 200 0 {}
N 200 0 270 0 {}
N 330 0 400 0 {}
N 400 0 470 0 {}
N 470 0 530 0 {}
N 530 0 600 0 {}
N 600 0 670 0 {}
N 730 0 800 0 {}
N 800 0 890 0 {}
N 890 0 950 0 {}
N 950 0 1040 0 {}
N 1040 0 1110 0 {}
N 1170 0 1240 0 {}
N 1240 0 1310 0 {}
N 1370 0 1440 0 {}
N 1440 0 1510 0 {}
N 1570 0 1640 0 {}
N 1640 0 1730 0 {}
N 1790 0 1880 0 {}
N 1880 0 1950 0 {}
N 2010 0 2080 0 {}
N 2080 0 2150 0 {}
N 2210 0 2280 0 {}
N 2280 0 2510 0 {}
N 2570 0 2800 0 {}
N 2800 0 3030 0 {}
N 3090 0 3320 0 {}
N 3320 0 3390 0 {}
N 3450 0 3520 0 {}
N 3520 0 3640 0 {}
N 3700 0 3820 0 {}
N 3820 0 3920 0 {}
N 1430 -220 1040 -220 {}
N 1040 -220 1040 0 {}
N 1490 -220 1880 -220 {}
N 1880 -220 1880 0 {}
N 1460 -220 1460 -200 {}
N 1460 -200 1420 -200 {}
N 1460 -260 1460 -300 {}
N 2570 -220 1880 -220 {}
N 2630 -220 3320 -220 {}
N 3320 -220 3320 0 {}
N 2600 -220 2600 -200 {}
N 2600 -200 2560 -200 {}
N 2600 -260 2600 -300 {}
N 600 0 600 170 {}
N 600 380 600 420 {}
N 600 420 600 480 {}
N 600 480 600 640 {}
N 600 700 600 760 {}
N 600 670 630 670 {}
N 1440 0 1440 220 {}
N 1440 280 1440 320 {}
N 1440 380 1440 420 {}
N 1440 480 1440 640 {}
N 1440 700 1440 760 {}
N 1440 670 1470 670 {}
N 2280 0 2280 220 {}
N 2280 280 2280 320 {}
N 2280 380 2280 420 {}
N 2280 480 2280 620 {}
N 2280 170 3000 170 {}
N 2280 620 2280 640 {}
N 2280 700 2280 760 {}
N 2280 670 2310 670 {}
N 2520 170 2520 200 {}
N 2520 230 2550 230 {}
N 2760 170 2760 200 {}
N 2760 230 2790 230 {}
N 2760 490 2760 620 {}
N 3000 170 3000 200 {}
N 3000 230 3030 230 {}
N 3000 490 3000 530 {}
N 3000 530 3000 590 {}
N 3000 590 3000 620 {}
N 2280 620 3000 620 {}
N 3520 0 3520 220 {}
N 3520 280 3520 320 {}
N 3520 380 3520 640 {}
N 3520 700 3520 760 {}
N 3520 670 3550 670 {}
N 3820 0 3820 220 {}
N 3820 280 3820 760 {}
N 600 760 3920 760 {}
N 380 870 380 840 {}
N 380 1050 380 1100 {}
N 340 900 340 960 {}
N 340 960 340 1020 {}
N 380 930 380 960 {}
N 380 960 380 990 {}
N 380 900 410 900 {}
N 380 1020 410 1020 {}
N 580 870 580 840 {}
N 580 1050 580 1100 {}
N 540 900 540 960 {}
N 540 960 540 1020 {}
N 580 930 580 960 {}
N 580 960 580 990 {}
N 580 900 610 900 {}
N 580 1020 610 1020 {}
N 300 960 340 960 {}
N 380 960 540 960 {}
N 580 960 640 960 {}
N 1220 870 1220 840 {}
N 1220 1050 1220 1100 {}
N 1180 900 1180 960 {}
N 1180 960 1180 1020 {}
N 1220 930 1220 960 {}
N 1220 960 1220 990 {}
N 1220 900 1250 900 {}
N 1220 1020 1250 1020 {}
N 1420 870 1420 840 {}
N 1420 1050 1420 1100 {}
N 1380 900 1380 960 {}
N 1380 960 1380 1020 {}
N 1420 930 1420 960 {}
N 1420 960 1420 990 {}
N 1420 900 1450 900 {}
N 1420 1020 1450 1020 {}
N 1140 960 1180 960 {}
N 1220 960 1380 960 {}
N 1420 960 1480 960 {}
N 2060 870 2060 840 {}
N 2060 1050 2060 1100 {}
N 2020 900 2020 960 {}
N 2020 960 2020 1020 {}
N 2060 930 2060 960 {}
N 2060 960 2060 990 {}
N 2060 900 2090 900 {}
N 2060 1020 2090 1020 {}
N 2260 870 2260 840 {}
N 2260 1050 2260 1100 {}
N 2220 900 2220 960 {}
N 2220 960 2220 1020 {}
N 2260 930 2260 960 {}
N 2260 960 2260 990 {}
N 2260 900 2290 900 {}
N 2260 1020 2290 1020 {}
N 1980 960 2020 960 {}
N 2060 960 2220 960 {}
N 2260 960 2320 960 {}
N 3300 870 3300 840 {}
N 3300 1050 3300 1100 {}
N 3260 900 3260 960 {}
N 3260 960 3260 1020 {}
N 3300 930 3300 960 {}
N 3300 960 3300 990 {}
N 3300 900 3330 900 {}
N 3300 1020 3330 1020 {}
N 3500 870 3500 840 {}
N 3500 1050 3500 1100 {}
N 3460 900 3460 960 {}
N 3460 960 3460 1020 {}
N 3500 930 3500 960 {}
N 3500 960 3500 990 {}
N 3500 900 3530 900 {}
N 3500 1020 3530 1020 {}
N 3220 960 3260 960 {}
N 3300 960 3460 960 {}
N 3500 960 3560 960 {}
N 2520 870 2520 840 {}
N 2520 1050 2520 1100 {}
N 2480 900 2480 960 {}
N 2480 960 2480 1020 {}
N 2520 930 2520 960 {}
N 2520 960 2520 990 {}
N 2520 900 2550 900 {}
N 2520 1020 2550 1020 {}
N 2440 960 2480 960 {}
N 2520 960 2580 960 {}
N 2760 870 2760 840 {}
N 2760 1050 2760 1100 {}
N 2720 900 2720 960 {}
N 2720 960 2720 1020 {}
N 2760 930 2760 960 {}
N 2760 960 2760 990 {}
N 2760 900 2790 900 {}
N 2760 1020 2790 1020 {}
N 2680 960 2720 960 {}
N 2760 960 2820 960 {}
N 3000 870 3000 840 {}
N 3000 1050 3000 1100 {}
N 2960 900 2960 960 {}
N 2960 960 2960 1020 {}
N 3000 930 3000 960 {}
N 3000 960 3000 990 {}
N 3000 900 3030 900 {}
N 3000 1020 3030 1020 {}
N 2920 960 2960 960 {}
N 3000 960 3060 960 {}
N 0 840 3500 840 {}
N 0 1100 3500 1100 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 100 0 3 1 {name=Rs[2:1]
L=7.48
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 300 0 3 1 {name=Rb1a[32:1]
L=7.48
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 700 0 3 1 {name=Rb1b[32:1]
L=7.48
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1140 0 3 1 {name=Rb4a1[15:1]
L=7.48
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1340 0 3 1 {name=Rb4a2[15:1]
L=7.48
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1540 0 3 1 {name=Rb4b1[15:1]
L=7.48
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1760 0 3 1 {name=Rb4b2[15:1]
L=7.48
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1980 0 3 1 {name=Rb8a1[5:1]
L=7.48
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 2180 0 3 1 {name=Rb8a2[21:1]
L=7.48
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 2540 0 3 1 {name=Rb8b1[5:1]
L=7.48
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 3060 0 3 1 {name=Rb8b2[21:1]
L=7.48
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 3420 0 3 1 {name=Rb2a1[43:1]
L=7.48
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 3670 0 3 1 {name=Rb2b1[43:1]
L=7.48
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1460 -240 3 1 {name=M4se
L=0.15
W=320
nf=16
mult=1
ad=46.4
pd=324.64
as=52.2
ps=365.22
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/res_high_po_1p41.sym} 1460 -330 0 0 {name=Rg4se[2:1]
L=7.48
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 -240 3 1 {name=M8se
L=0.15
W=320
nf=16
mult=1
ad=46.4
pd=324.64
as=52.2
ps=365.22
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/res_high_po_1p41.sym} 2600 -330 0 0 {name=Rg8se[2:1]
L=7.48
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 250 0 0 {name=Rb1s1[2:1]
L=7.48
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 350 0 0 {name=Rb1s2[5:1]
L=7.48
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 580 670 0 0 {name=M1sh
L=0.15
W=30
nf=3
mult=1
ad=5.8
pd=41.16
as=5.8
ps=41.16
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/res_high_po_1p41.sym} 360 660 0 0 {name=Rg1sh[4:1]
L=7.48
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1440 250 0 0 {name=Rb4s1
L=7.48
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1440 350 0 0 {name=Rb4s2[9:1]
L=7.48
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1420 670 0 0 {name=M4sh
L=0.15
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
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 660 0 0 {name=Rg4sh[2:1]
L=7.48
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 2280 250 0 0 {name=Rb8s1[4:1]
L=7.48
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 2280 350 0 0 {name=Rb8s2[6:1]
L=7.48
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 2280 450 0 0 {name=Rb8s3[7:1]
L=7.48
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2260 670 0 0 {name=M8sh
L=0.15
W=120
nf=12
mult=1
ad=17.4
pd=123.48
as=20.3
ps=144.06
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/res_high_po_1p41.sym} 2040 660 0 0 {name=Rg8sh
L=7.48
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 230 0 0 {name=Mt0
L=0.15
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/res_high_po_1p41.sym} 2520 360 0 0 {name=Rt01[39:1]
L=7.48
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2740 230 0 0 {name=Mt1
L=0.15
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/res_high_po_1p41.sym} 2760 360 0 0 {name=Rt11[19:1]
L=7.48
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 2760 460 0 0 {name=Rt12[3:1]
L=7.48
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2980 230 0 0 {name=Mt2
L=0.15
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/res_high_po_1p41.sym} 3000 360 0 0 {name=Rt21[9:1]
L=7.48
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 3000 460 0 0 {name=Rt22[2:1]
L=7.48
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 3520 250 0 0 {name=Rb2s1
L=7.48
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 3520 350 0 0 {name=Rb2s2[18:1]
L=7.48
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3500 670 0 0 {name=M2sh
L=0.15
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
C {sky130_fd_pr/res_high_po_1p41.sym} 3280 660 0 0 {name=Rg2sh[2:1]
L=7.48
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 3820 250 0 0 {name=Rt[2:1]
L=7.48
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 360 900 0 0 {name=P1b
L=0.15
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 360 1020 0 0 {name=N1b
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 560 900 0 0 {name=P1
L=0.15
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 560 1020 0 0 {name=N1
L=0.15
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1200 900 0 0 {name=P4b
L=0.15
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1020 0 0 {name=N4b
L=0.15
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1400 900 0 0 {name=P4
L=0.15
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1020 0 0 {name=N4
L=0.15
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2040 900 0 0 {name=P8b
L=0.15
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2040 1020 0 0 {name=N8b
L=0.15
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2240 900 0 0 {name=P8
L=0.15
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2240 1020 0 0 {name=N8
L=0.15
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 3280 900 0 0 {name=P2b
L=0.15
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3280 1020 0 0 {name=N2b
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 3480 900 0 0 {name=P2
L=0.15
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3480 1020 0 0 {name=N2
L=0.15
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2500 900 0 0 {name=Pt0
L=0.15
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1020 0 0 {name=Nt0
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2740 900 0 0 {name=Pt1
L=0.15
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2740 1020 0 0 {name=Nt1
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2980 900 0 0 {name=Pt2
L=0.15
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2980 1020 0 0 {name=Nt2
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
model=nfet_01v8
spiceprefix=X
}
C {iopin.sym} 0 0 0 1 {name=p1 lab=in}
C {lab_pin.sym} 100 -20 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 0 0 0 {name=l3 sig_type=std_logic lab=p0}
C {lab_pin.sym} 300 -20 0 0 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 0 0 0 {name=l7 sig_type=std_logic lab=m1}
C {lab_pin.sym} 700 -20 0 0 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1040 0 0 0 {name=l11 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1140 -20 0 0 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 0 0 0 {name=l13 sig_type=std_logic lab=b4a_0}
C {lab_pin.sym} 1340 -20 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1440 0 0 0 {name=l15 sig_type=std_logic lab=m4}
C {lab_pin.sym} 1540 -20 0 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1640 0 0 0 {name=l17 sig_type=std_logic lab=b4b_0}
C {lab_pin.sym} 1760 -20 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1880 0 0 0 {name=l19 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1980 -20 0 0 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2080 0 0 0 {name=l21 sig_type=std_logic lab=b8a_0}
C {lab_pin.sym} 2180 -20 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2280 0 0 0 {name=l23 sig_type=std_logic lab=m8}
C {lab_pin.sym} 2540 -20 0 0 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2800 0 0 0 {name=l25 sig_type=std_logic lab=b8b_0}
C {lab_pin.sym} 3060 -20 0 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3320 0 0 0 {name=l27 sig_type=std_logic lab=p3}
C {lab_pin.sym} 3420 -20 0 0 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3520 0 0 0 {name=l29 sig_type=std_logic lab=m2}
C {lab_pin.sym} 3670 -20 0 0 {name=l30 sig_type=std_logic lab=vss}
C {iopin.sym} 3920 0 0 0 {name=p31 lab=term}
C {lab_pin.sym} 1420 -200 0 0 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1440 -330 0 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 -300 0 0 {name=l34 sig_type=std_logic lab=g4se}
C {lab_pin.sym} 1460 -360 0 0 {name=l35 sig_type=std_logic lab=d4b}
C {lab_pin.sym} 2560 -200 0 0 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2580 -330 0 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2600 -300 0 0 {name=l38 sig_type=std_logic lab=g8se}
C {lab_pin.sym} 2600 -360 0 0 {name=l39 sig_type=std_logic lab=d8b}
C {lab_pin.sym} 600 170 0 0 {name=l40 sig_type=std_logic lab=m1}
C {lab_pin.sym} 580 250 0 0 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 220 0 0 {name=l42 sig_type=std_logic lab=m1,b1s_0}
C {lab_pin.sym} 600 280 0 0 {name=l43 sig_type=std_logic lab=b1s_0,b1s_1}
C {lab_pin.sym} 580 350 0 0 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 320 0 0 {name=l45 sig_type=std_logic lab=b1s_1}
C {lab_pin.sym} 600 480 0 0 {name=l48 sig_type=std_logic lab=x1}
C {lab_pin.sym} 630 670 0 1 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 670 0 0 {name=l50 sig_type=std_logic lab=g1sh}
C {lab_pin.sym} 340 660 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 630 0 0 {name=l52 sig_type=std_logic lab=d1,g1sh_[0..2]}
C {lab_pin.sym} 360 690 0 0 {name=l53 sig_type=std_logic lab=g1sh_[0..2],g1sh}
C {lab_pin.sym} 1420 250 0 0 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 350 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1440 280 0 0 {name=l56 sig_type=std_logic lab=b4s_0}
C {lab_pin.sym} 1440 380 0 0 {name=l57 sig_type=std_logic lab=b4s_1}
C {lab_pin.sym} 1440 480 0 0 {name=l200 sig_type=std_logic lab=x4}
C {lab_pin.sym} 1420 450 0 0 {name=l201 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1440 450 0 0 {name=Rb4s3[9:1]
L=7.48
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1470 670 0 1 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 670 0 0 {name=l59 sig_type=std_logic lab=g4sh}
C {lab_pin.sym} 1180 660 0 0 {name=l60 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1200 630 0 0 {name=l61 sig_type=std_logic lab=d4,g4sh_0}
C {lab_pin.sym} 1200 690 0 0 {name=l62 sig_type=std_logic lab=g4sh_0,g4sh}
C {lab_pin.sym} 2260 250 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2260 350 0 0 {name=l64 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2280 280 0 0 {name=l65 sig_type=std_logic lab=b8s_0}
C {lab_pin.sym} 2260 450 0 0 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2280 380 0 0 {name=l67 sig_type=std_logic lab=b8s_1}
C {lab_pin.sym} 2280 620 0 0 {name=l68 sig_type=std_logic lab=x8}
C {lab_pin.sym} 2310 670 0 1 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2240 670 0 0 {name=l70 sig_type=std_logic lab=g8sh}
C {lab_pin.sym} 2020 660 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2040 630 0 0 {name=l72 sig_type=std_logic lab=d8}
C {lab_pin.sym} 2040 690 0 0 {name=l73 sig_type=std_logic lab=g8sh}
C {lab_pin.sym} 2520 260 0 0 {name=l74 sig_type=std_logic lab=n80}
C {lab_pin.sym} 2480 230 0 0 {name=l75 sig_type=std_logic lab=gt0}
C {lab_pin.sym} 2550 230 0 1 {name=l76 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2500 360 0 0 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2520 330 0 0 {name=l78 sig_type=std_logic lab=n80,t0_[0..37]}
C {lab_pin.sym} 2520 390 0 0 {name=l79 sig_type=std_logic lab=t0_[0..37],x8}
C {lab_pin.sym} 2760 260 0 0 {name=l80 sig_type=std_logic lab=n81}
C {lab_pin.sym} 2720 230 0 0 {name=l81 sig_type=std_logic lab=gt1}
C {lab_pin.sym} 2790 230 0 1 {name=l82 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2740 360 0 0 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2760 330 0 0 {name=l84 sig_type=std_logic lab=n81,t1_[0..17]}
C {lab_pin.sym} 2760 390 0 0 {name=l85 sig_type=std_logic lab=t1_[0..17],t1_18}
C {lab_pin.sym} 2740 460 0 0 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2760 430 0 0 {name=l87 sig_type=std_logic lab=t1_18}
C {lab_pin.sym} 3000 260 0 0 {name=l90 sig_type=std_logic lab=n82}
C {lab_pin.sym} 2960 230 0 0 {name=l91 sig_type=std_logic lab=gt2}
C {lab_pin.sym} 3030 230 0 1 {name=l92 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2980 360 0 0 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3000 330 0 0 {name=l94 sig_type=std_logic lab=n82,t2_[0..7]}
C {lab_pin.sym} 3000 390 0 0 {name=l95 sig_type=std_logic lab=t2_[0..7],t2_8}
C {lab_pin.sym} 2980 460 0 0 {name=l96 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3000 430 0 0 {name=l97 sig_type=std_logic lab=t2_8}
C {lab_pin.sym} 3500 250 0 0 {name=l100 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3500 350 0 0 {name=l101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3520 280 0 0 {name=l102 sig_type=std_logic lab=b2s_0}
C {lab_pin.sym} 3520 380 0 0 {name=l103 sig_type=std_logic lab=x2}
C {lab_pin.sym} 3550 670 0 1 {name=l104 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3480 670 0 0 {name=l105 sig_type=std_logic lab=g2sh}
C {lab_pin.sym} 3260 660 0 0 {name=l106 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3280 630 0 0 {name=l107 sig_type=std_logic lab=d2,g2sh_0}
C {lab_pin.sym} 3280 690 0 0 {name=l108 sig_type=std_logic lab=g2sh_0,g2sh}
C {lab_pin.sym} 3800 250 0 0 {name=l109 sig_type=std_logic lab=vss}
C {iopin.sym} 3920 760 0 0 {name=p110 lab=cm}
C {lab_pin.sym} 410 900 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 410 1020 0 1 {name=l112 sig_type=std_logic lab=vss}
C {lab_pin.sym} 610 900 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 610 1020 0 1 {name=l114 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 960 0 0 {name=l115 sig_type=std_logic lab=a0}
C {lab_pin.sym} 540 960 0 0 {name=l116 sig_type=std_logic lab=d1b}
C {lab_pin.sym} 640 960 0 1 {name=l117 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1250 900 0 1 {name=l118 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1250 1020 0 1 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1450 900 0 1 {name=l120 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1450 1020 0 1 {name=l121 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 960 0 0 {name=l122 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1380 960 0 0 {name=l123 sig_type=std_logic lab=d4b}
C {lab_pin.sym} 1480 960 0 1 {name=l124 sig_type=std_logic lab=d4}
C {lab_pin.sym} 2090 900 0 1 {name=l125 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2090 1020 0 1 {name=l126 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2290 900 0 1 {name=l127 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2290 1020 0 1 {name=l128 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 960 0 0 {name=l129 sig_type=std_logic lab=a3}
C {lab_pin.sym} 2220 960 0 0 {name=l130 sig_type=std_logic lab=d8b}
C {lab_pin.sym} 2320 960 0 1 {name=l131 sig_type=std_logic lab=d8}
C {lab_pin.sym} 3330 900 0 1 {name=l132 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3330 1020 0 1 {name=l133 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3530 900 0 1 {name=l134 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3530 1020 0 1 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3220 960 0 0 {name=l136 sig_type=std_logic lab=a1}
C {lab_pin.sym} 3460 960 0 0 {name=l137 sig_type=std_logic lab=d2b}
C {lab_pin.sym} 3560 960 0 1 {name=l138 sig_type=std_logic lab=d2}
C {lab_pin.sym} 2550 900 0 1 {name=l139 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2550 1020 0 1 {name=l140 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2440 960 0 0 {name=l141 sig_type=std_logic lab=t80}
C {lab_pin.sym} 2580 960 0 1 {name=l142 sig_type=std_logic lab=gt0}
C {lab_pin.sym} 2790 900 0 1 {name=l143 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2790 1020 0 1 {name=l144 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2680 960 0 0 {name=l145 sig_type=std_logic lab=t81}
C {lab_pin.sym} 2820 960 0 1 {name=l146 sig_type=std_logic lab=gt1}
C {lab_pin.sym} 3030 900 0 1 {name=l147 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3030 1020 0 1 {name=l148 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2920 960 0 0 {name=l149 sig_type=std_logic lab=t82}
C {lab_pin.sym} 3060 960 0 1 {name=l150 sig_type=std_logic lab=gt2}
C {iopin.sym} 0 840 0 1 {name=p151 lab=vdd}
C {iopin.sym} 0 1100 0 1 {name=p152 lab=vss}
C {iopin.sym} 0 890 0 1 {name=p153 lab=a0}
C {iopin.sym} 0 920 0 1 {name=p154 lab=a1}
C {iopin.sym} 0 950 0 1 {name=p155 lab=a2}
C {iopin.sym} 0 980 0 1 {name=p156 lab=a3}
C {iopin.sym} 0 1010 0 1 {name=p157 lab=t80}
C {iopin.sym} 0 1040 0 1 {name=p158 lab=t81}
C {iopin.sym} 0 1070 0 1 {name=p159 lab=t82}
N 600 120 760 120 {}
N 760 120 760 300 {}
N 760 360 760 560 {}
N 760 560 600 560 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 330 0 0 {name=Cc1 model=cap_mim_m3_1 W=13 L=13 MF=1 spiceprefix=X}
T {0.35 pF, gives the attenuating state the loss of the through state at 10 MHz} 780 370 0 0 0.2 0.2 {}
N 1440 120 1600 120 {}
N 1600 120 1600 300 {}
N 1600 360 1600 560 {}
N 1600 560 1440 560 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 330 0 0 {name=Cc4 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
T {0.52 pF, same role} 1620 370 0 0 0.2 0.2 {}
N 3520 120 3680 120 {}
N 3680 120 3680 300 {}
N 3680 360 3680 560 {}
N 3680 560 3520 560 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3680 330 0 0 {name=Cc2 model=cap_mim_m3_1 W=17.1 L=17.1 MF=1 spiceprefix=X}
T {0.60 pF, same role} 3700 370 0 0 0.2 0.2 {}
N 2410 170 2410 510 {}
N 2410 570 2410 620 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2410 540 0 0 {name=Cc8 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
T {0.98 pF, same role} 2300 580 0 0 0.2 0.2 {}
