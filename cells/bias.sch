v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -100 180 -100 {}
N 180 -100 180 -60 {}
N 180 -60 180 -30 {}
N 180 -60 240 -60 {}
N 240 -60 240 0 {}
N 240 0 240 80 {}
N 220 0 240 0 {}
N 440 0 460 0 {}
N 440 0 440 80 {}
N 500 -100 500 -30 {}
N 740 0 760 0 {}
N 740 0 740 80 {}
N 800 -100 800 -30 {}
N 1040 0 1060 0 {}
N 1040 0 1040 80 {}
N 1100 -100 1100 -30 {}
N 240 80 440 80 {}
N 440 80 740 80 {}
N 740 80 1040 80 {}
C {iopin.sym} -160 -200 0 1 {name=p1 lab=vdd}
C {iopin.sym} -160 -170 0 1 {name=p2 lab=vss}
C {iopin.sym} 20 -100 0 1 {name=p3 lab=ibias}
C {sky130_fd_pr/nfet3_01v8.sym} 200 0 0 1 {name=Mref
L=2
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
body=vss
model=nfet_01v8
spiceprefix=X
}
T {long channel for mirror accuracy, 0.2 V
overdrive at 10 uA} 170 45 0 1 0.2 0.2 {}
C {gnd.sym} 180 30 0 0 {name=l1 lab=vss global=false}
C {sky130_fd_pr/nfet3_01v8.sym} 480 0 0 0 {name=Mbuf
L=2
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
body=vss
model=nfet_01v8
spiceprefix=X
}
T {10 uA to the buffer} 520 45 0 0 0.2 0.2 {}
C {iopin.sym} 500 -100 0 0 {name=p4 lab=ibbuf}
C {gnd.sym} 500 30 0 0 {name=l2 lab=vss global=false}
C {sky130_fd_pr/nfet3_01v8.sym} 780 0 0 0 {name=Mcm
L=2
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
body=vss
model=nfet_01v8
spiceprefix=X
}
T {10 uA to the common-mode driver} 820 45 0 0 0.2 0.2 {}
C {iopin.sym} 800 -100 0 0 {name=p5 lab=ibcm}
C {gnd.sym} 800 30 0 0 {name=l3 lab=vss global=false}
C {sky130_fd_pr/nfet3_01v8.sym} 1080 0 0 0 {name=Mdac
L=2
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
body=vss
model=nfet_01v8
spiceprefix=X
}
T {10 uA to the offset dac} 1120 45 0 0 0.2 0.2 {}
C {iopin.sym} 1100 -100 0 0 {name=p6 lab=ibdac}
C {gnd.sym} 1100 30 0 0 {name=l4 lab=vss global=false}
