v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {W 0.84 pull-up, half the gate inverter, into the stage capacitor} 260 -220 0 0 0.2 0.2 {}
T {minimum nfet} 260 -80 0 0 0.2 0.2 {}
T {MOS capacitor of about 8 fF sets 0.29 ns a stage at ss, 1.3 V, 0 C.
Short-channel devices into a capacitor track the decode path over corners
better than long-channel stages, which slow more at ss and 1.3 V.} 420 -80 0 0 0.2 0.2 {}
C {devices/ipin.sym} 40 -200 0 0 {name=p1 lab=A}
C {devices/opin.sym} 40 -170 0 0 {name=p2 lab=Y}
C {devices/iopin.sym} 40 -140 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} 40 -110 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=M1
W=0.84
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
C {sky130_fd_pr/nfet_01v8.sym} 200 -60 0 0 {name=M2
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
C {sky130_fd_pr/nfet_01v8.sym} 380 -60 0 0 {name=M3
W=1
L=1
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
C {devices/lab_pin.sym} 220 -230 0 1 {name=p5 lab=VDD}
C {devices/lab_pin.sym} 180 -200 0 0 {name=p6 lab=A}
C {devices/lab_pin.sym} 220 -170 0 1 {name=p7 lab=Y}
C {devices/lab_pin.sym} 220 -200 0 1 {name=p8 lab=VDD}
C {devices/lab_pin.sym} 220 -90 0 1 {name=p9 lab=Y}
C {devices/lab_pin.sym} 180 -60 0 0 {name=p10 lab=A}
C {devices/lab_pin.sym} 220 -30 0 1 {name=p11 lab=VSS}
C {devices/lab_pin.sym} 220 -60 0 1 {name=p12 lab=VSS}
C {devices/lab_pin.sym} 400 -90 0 1 {name=p13 lab=VSS}
C {devices/lab_pin.sym} 360 -60 0 0 {name=p14 lab=Y}
C {devices/lab_pin.sym} 400 -30 0 1 {name=p15 lab=VSS}
C {devices/lab_pin.sym} 400 -60 0 1 {name=p16 lab=VSS}
