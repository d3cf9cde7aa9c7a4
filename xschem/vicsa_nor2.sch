v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {W 2.0 for the two-high pfet stack.
Used only where the inputs settle while CLK is low.} 260 -340 0 0 0.2 0.2 {}
T {minimum nfets} 400 -80 0 0 0.2 0.2 {}
C {devices/ipin.sym} 40 -230 0 0 {name=p1 lab=A}
C {devices/ipin.sym} 40 -200 0 0 {name=p2 lab=B}
C {devices/opin.sym} 40 -170 0 0 {name=p3 lab=Y}
C {devices/iopin.sym} 40 -140 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} 40 -110 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -320 0 0 {name=M1
W=2.0
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=M2
W=2.0
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 200 -60 0 0 {name=M3
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 320 -60 0 0 {name=M4
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -350 0 1 {name=p6 lab=VDD}
C {devices/lab_pin.sym} 180 -320 0 0 {name=p7 lab=A}
C {devices/lab_pin.sym} 220 -290 0 1 {name=p8 lab=MID}
C {devices/lab_pin.sym} 220 -320 0 1 {name=p9 lab=VDD}
C {devices/lab_pin.sym} 220 -230 0 1 {name=p10 lab=MID}
C {devices/lab_pin.sym} 180 -200 0 0 {name=p11 lab=B}
C {devices/lab_pin.sym} 220 -170 0 1 {name=p12 lab=Y}
C {devices/lab_pin.sym} 220 -200 0 1 {name=p13 lab=VDD}
C {devices/lab_pin.sym} 220 -90 0 1 {name=p14 lab=Y}
C {devices/lab_pin.sym} 180 -60 0 0 {name=p15 lab=A}
C {devices/lab_pin.sym} 220 -30 0 1 {name=p16 lab=VSS}
C {devices/lab_pin.sym} 220 -60 0 1 {name=p17 lab=VSS}
C {devices/lab_pin.sym} 340 -90 0 1 {name=p18 lab=Y}
C {devices/lab_pin.sym} 300 -60 0 0 {name=p19 lab=B}
C {devices/lab_pin.sym} 340 -30 0 1 {name=p20 lab=VSS}
C {devices/lab_pin.sym} 340 -60 0 1 {name=p21 lab=VSS}
