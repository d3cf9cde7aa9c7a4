v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Vicsa starved delay stage, slow fall} 0 -200 0 0 0.4 0.4 {}
C {devices/ipin.sym} 0 -120 0 0 {name=p1 lab=A}
C {devices/opin.sym} 0 -90 0 0 {name=p2 lab=Y}
C {devices/ipin.sym} 0 -60 0 0 {name=p3 lab=VBN}
C {devices/iopin.sym} 0 -30 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} 0 0 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M1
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 0 0 0 {name=l2 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 320 30 0 1 {name=l3 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 320 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {fast reset} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=M2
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
C {devices/lab_pin.sym} 720 -30 0 1 {name=l5 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 680 0 0 0 {name=l6 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 720 30 0 1 {name=l7 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 720 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {switch} 740 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=M3
W=4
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
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l9 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l10 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {four times the VBN diode, about 8 uA at tt} 1140 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M4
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
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l14 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {MOS capacitor of about 9 fF} 1540 40 0 0 0.2 0.2 {}
T {A rising input falls the output at the starved current, so the delay goes as
C VDD / I and follows the bias current, as the amplifiers' settling does.
A falling input resets the stage at full speed.} 0 -400 0 0 0.2 0.2 {}
