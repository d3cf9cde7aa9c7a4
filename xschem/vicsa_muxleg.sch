v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Vicsa column mux leg} -200 -400 0 0 0.5 0.5 {}
T {nfet half of the gate, off near the clamp level, min size} 140 -10 0 0 0.2 0.2 {}
T {lvt 8/0.35 in two fingers: the drop at twice the cell current stays under 150 mV at sf, 0 C, 1.3 V;
the shared middle diffusion sits on the data line, which carries four legs} 140 -210 0 0 0.2 0.2 {}
T {nfet, mirror of M1} 540 -10 0 0 0.2 0.2 {}
T {lvt pfet, mirror of M2} 540 -210 0 0 0.2 0.2 {}
C {devices/ipin.sym} -200 -300 0 0 {name=p1 lab=SEL}
C {devices/ipin.sym} -200 -270 0 0 {name=p2 lab=SEL_N}
C {devices/iopin.sym} -200 -240 0 0 {name=p3 lab=BL}
C {devices/iopin.sym} -200 -210 0 0 {name=p4 lab=BLB}
C {devices/iopin.sym} -200 -180 0 0 {name=p5 lab=DL}
C {devices/iopin.sym} -200 -150 0 0 {name=p6 lab=DLB}
C {devices/iopin.sym} -200 -120 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -200 -90 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=M1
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
C {devices/lab_pin.sym} 120 -30 0 1 {name=l1 sig_type=std_logic lab=DL}
C {devices/lab_pin.sym} 80 0 0 0 {name=l2 sig_type=std_logic lab=SEL}
C {devices/lab_pin.sym} 120 30 0 1 {name=l3 sig_type=std_logic lab=BL}
C {devices/lab_pin.sym} 120 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -200 0 0 {name=M2
W=8
L=0.35
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -230 0 1 {name=l5 sig_type=std_logic lab=BL}
C {devices/lab_pin.sym} 80 -200 0 0 {name=l6 sig_type=std_logic lab=SEL_N}
C {devices/lab_pin.sym} 120 -170 0 1 {name=l7 sig_type=std_logic lab=DL}
C {devices/lab_pin.sym} 120 -200 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=M3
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
C {devices/lab_pin.sym} 520 -30 0 1 {name=l9 sig_type=std_logic lab=DLB}
C {devices/lab_pin.sym} 480 0 0 0 {name=l10 sig_type=std_logic lab=SEL}
C {devices/lab_pin.sym} 520 30 0 1 {name=l11 sig_type=std_logic lab=BLB}
C {devices/lab_pin.sym} 520 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -200 0 0 {name=M4
W=8
L=0.35
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -230 0 1 {name=l13 sig_type=std_logic lab=BLB}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l14 sig_type=std_logic lab=SEL_N}
C {devices/lab_pin.sym} 520 -170 0 1 {name=l15 sig_type=std_logic lab=DLB}
C {devices/lab_pin.sym} 520 -200 0 1 {name=l16 sig_type=std_logic lab=VDD}
