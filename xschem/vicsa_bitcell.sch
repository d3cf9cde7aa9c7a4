v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Vicsa 6T bit cell} -200 -400 0 0 0.5 0.5 {}
T {pull-down 0.64/0.15 holds the read disturb near 0.15 V against the long access device} 140 -10 0 0 0.2 0.2 {}
T {pull-up 0.42/0.5, long so the access device wins the write at fs, 85 C} 140 -210 0 0 0.2 0.2 {}
T {access 0.42/1.0 sets about 15 uA read current at fs, 85 C} 140 190 0 0 0.2 0.2 {}
T {pull-down, mirror of M1} 540 -10 0 0 0.2 0.2 {}
T {pull-up, mirror of M2} 540 -210 0 0 0.2 0.2 {}
T {access, mirror of M3} 540 190 0 0 0.2 0.2 {}
C {devices/iopin.sym} -200 -300 0 0 {name=p1 lab=BL}
C {devices/iopin.sym} -200 -270 0 0 {name=p2 lab=BLB}
C {devices/ipin.sym} -200 -240 0 0 {name=p3 lab=WL}
C {devices/iopin.sym} -200 -210 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -200 -180 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=M1
W=0.64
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
C {devices/lab_pin.sym} 120 -30 0 1 {name=l1 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 80 0 0 0 {name=l2 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 120 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 -200 0 0 {name=M2
W=0.42
L=0.5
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
C {devices/lab_pin.sym} 120 -230 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 -200 0 0 {name=l6 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 120 -170 0 1 {name=l7 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 120 -200 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 200 0 0 {name=M3
W=0.42
L=1.0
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
C {devices/lab_pin.sym} 120 170 0 1 {name=l9 sig_type=std_logic lab=BL}
C {devices/lab_pin.sym} 80 200 0 0 {name=l10 sig_type=std_logic lab=WL}
C {devices/lab_pin.sym} 120 230 0 1 {name=l11 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 120 200 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=M4
W=0.64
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
C {devices/lab_pin.sym} 520 -30 0 1 {name=l13 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 480 0 0 0 {name=l14 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 520 30 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 -200 0 0 {name=M5
W=0.42
L=0.5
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
C {devices/lab_pin.sym} 520 -230 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l18 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 520 -170 0 1 {name=l19 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 520 -200 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=M6
W=0.42
L=1.0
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
C {devices/lab_pin.sym} 520 170 0 1 {name=l21 sig_type=std_logic lab=BLB}
C {devices/lab_pin.sym} 480 200 0 0 {name=l22 sig_type=std_logic lab=WL}
C {devices/lab_pin.sym} 520 230 0 1 {name=l23 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 520 200 0 1 {name=l24 sig_type=std_logic lab=VSS}
