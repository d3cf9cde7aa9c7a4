v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {W 1.0 as in the inverter pull-up} 520 -220 0 0 0.2 0.2 {}
T {W 1.26, three times the inverter nfet for the three-high stack.
A is next to the output and takes the late input.} 260 -80 0 0 0.2 0.2 {}
C {devices/ipin.sym} 40 -260 0 0 {name=p1 lab=A}
C {devices/ipin.sym} 40 -230 0 0 {name=p2 lab=B}
C {devices/ipin.sym} 40 -200 0 0 {name=p3 lab=C}
C {devices/opin.sym} 40 -170 0 0 {name=p4 lab=Y}
C {devices/iopin.sym} 40 -140 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} 40 -110 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=M1
W=1.0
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
C {sky130_fd_pr/pfet_01v8.sym} 320 -200 0 0 {name=M2
W=1.0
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
C {sky130_fd_pr/pfet_01v8.sym} 440 -200 0 0 {name=M3
W=1.0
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
C {sky130_fd_pr/nfet_01v8.sym} 200 -60 0 0 {name=M4
W=1.26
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
C {sky130_fd_pr/nfet_01v8.sym} 200 60 0 0 {name=M5
W=1.26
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
C {sky130_fd_pr/nfet_01v8.sym} 200 180 0 0 {name=M6
W=1.26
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
C {devices/lab_pin.sym} 220 -230 0 1 {name=p7 lab=VDD}
C {devices/lab_pin.sym} 180 -200 0 0 {name=p8 lab=A}
C {devices/lab_pin.sym} 220 -170 0 1 {name=p9 lab=Y}
C {devices/lab_pin.sym} 220 -200 0 1 {name=p10 lab=VDD}
C {devices/lab_pin.sym} 340 -230 0 1 {name=p11 lab=VDD}
C {devices/lab_pin.sym} 300 -200 0 0 {name=p12 lab=B}
C {devices/lab_pin.sym} 340 -170 0 1 {name=p13 lab=Y}
C {devices/lab_pin.sym} 340 -200 0 1 {name=p14 lab=VDD}
C {devices/lab_pin.sym} 460 -230 0 1 {name=p15 lab=VDD}
C {devices/lab_pin.sym} 420 -200 0 0 {name=p16 lab=C}
C {devices/lab_pin.sym} 460 -170 0 1 {name=p17 lab=Y}
C {devices/lab_pin.sym} 460 -200 0 1 {name=p18 lab=VDD}
C {devices/lab_pin.sym} 220 -90 0 1 {name=p19 lab=Y}
C {devices/lab_pin.sym} 180 -60 0 0 {name=p20 lab=A}
C {devices/lab_pin.sym} 220 -30 0 1 {name=p21 lab=MID1}
C {devices/lab_pin.sym} 220 -60 0 1 {name=p22 lab=VSS}
C {devices/lab_pin.sym} 220 30 0 1 {name=p23 lab=MID1}
C {devices/lab_pin.sym} 180 60 0 0 {name=p24 lab=B}
C {devices/lab_pin.sym} 220 90 0 1 {name=p25 lab=MID2}
C {devices/lab_pin.sym} 220 60 0 1 {name=p26 lab=VSS}
C {devices/lab_pin.sym} 220 150 0 1 {name=p27 lab=MID2}
C {devices/lab_pin.sym} 180 180 0 0 {name=p28 lab=C}
C {devices/lab_pin.sym} 220 210 0 1 {name=p29 lab=VSS}
C {devices/lab_pin.sym} 220 180 0 1 {name=p30 lab=VSS}
