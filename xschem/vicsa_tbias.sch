v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Vicsa timing bias} 0 -200 0 0 0.4 0.4 {}
C {devices/ipin.sym} 0 -120 0 0 {name=p1 lab=VBP}
C {devices/opin.sym} 0 -90 0 0 {name=p2 lab=VBN}
C {devices/opin.sym} 0 -60 0 0 {name=p3 lab=VBPT}
C {devices/iopin.sym} 0 -30 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} 0 0 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=M1
W=3
L=1.5
nf=1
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
C {devices/lab_pin.sym} 320 -30 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 0 0 0 {name=l2 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 320 30 0 1 {name=l3 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 320 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {a data-line load's W/L over 43} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=M2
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
C {devices/lab_pin.sym} 720 -30 0 1 {name=l5 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 680 0 0 0 {name=l6 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 720 30 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {VBN diode} 740 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=M3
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
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l9 sig_type=std_logic lab=VBPT}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l10 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {mirror into the pfet diode} 1140 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=M4
W=2
L=1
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
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l14 sig_type=std_logic lab=VBPT}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l15 sig_type=std_logic lab=VBPT}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {VBPT diode} 1540 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M5
W=4
L=4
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
C {devices/lab_pin.sym} 320 170 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 200 0 0 {name=l18 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 320 230 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 200 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {about 130 fF on VBN} 340 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 200 0 0 {name=M6
W=4
L=4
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
C {devices/lab_pin.sym} 720 170 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 680 200 0 0 {name=l22 sig_type=std_logic lab=VBPT}
C {devices/lab_pin.sym} 720 230 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 200 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {about 130 fF on VBPT} 740 240 0 0 0.2 0.2 {}
T {Only M1's gate sits on VBP, so the stages' switching kicks land on the local
diodes and their capacitors, never on the amplifiers' bias.} 0 -400 0 0 0.2 0.2 {}
