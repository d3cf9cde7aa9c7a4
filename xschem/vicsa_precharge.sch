v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Vicsa bitline precharge} -200 -400 0 0 0.5 0.5 {}
T {precharge 1.0/0.15 restores a bitline from 0 V within the precharge phase at ss, 1.3 V, 0 C} 140 -10 0 0 0.2 0.2 {}
T {precharge, mirror of M1} 540 -10 0 0 0.2 0.2 {}
T {equalize 0.64/0.15 only trims the last tens of mV between BL and BLB} 140 190 0 0 0.2 0.2 {}
C {devices/ipin.sym} -200 -300 0 0 {name=p1 lab=PRE_N}
C {devices/iopin.sym} -200 -270 0 0 {name=p2 lab=BL}
C {devices/iopin.sym} -200 -240 0 0 {name=p3 lab=BLB}
C {devices/iopin.sym} -200 -210 0 0 {name=p4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=M1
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
C {devices/lab_pin.sym} 120 -30 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 0 0 0 {name=l2 sig_type=std_logic lab=PRE_N}
C {devices/lab_pin.sym} 120 30 0 1 {name=l3 sig_type=std_logic lab=BL}
C {devices/lab_pin.sym} 120 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=M2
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
C {devices/lab_pin.sym} 520 -30 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 0 0 0 {name=l6 sig_type=std_logic lab=PRE_N}
C {devices/lab_pin.sym} 520 30 0 1 {name=l7 sig_type=std_logic lab=BLB}
C {devices/lab_pin.sym} 520 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 100 200 0 0 {name=M3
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 170 0 1 {name=l9 sig_type=std_logic lab=BL}
C {devices/lab_pin.sym} 80 200 0 0 {name=l10 sig_type=std_logic lab=PRE_N}
C {devices/lab_pin.sym} 120 230 0 1 {name=l11 sig_type=std_logic lab=BLB}
C {devices/lab_pin.sym} 120 200 0 1 {name=l12 sig_type=std_logic lab=VDD}
