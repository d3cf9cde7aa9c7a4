v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Vicsa amplifier bias} -300 -560 0 0 0.5 0.5 {}
T {mirror into the VBN diode, one twentieth of MP2} 40 -260 0 0 0.2 0.2 {}
T {VBP diode at 8 uA, 120/1.5 as two loads;
its transconductance settles the 8 pF of load gates within the start-up budget} 440 -260 0 0 0.2 0.2 {}
T {short L keeps VBN light so the loop starts fast} 40 40 0 0 0.2 0.2 {}
T {density ratio 4 at twenty times MN1's current} 440 40 0 0 0.2 0.2 {}
T {sets the current, about 4 kohm} 440 240 0 0 0.2 0.2 {}
T {pulls VBP down while ST is high} 840 40 0 0 0.2 0.2 {}
T {weak pull-up of ST, about 0.1 uA} 1240 -260 0 0 0.2 0.2 {}
T {releases ST once VBN carries current} 1240 40 0 0 0.2 0.2 {}
T {raises ST with a fast supply ramp} 1640 -110 0 0 0.2 0.2 {}
C {devices/opin.sym} -300 -460 0 0 {name=p1 lab=VBP}
C {devices/iopin.sym} -300 -430 0 0 {name=p2 lab=VDD}
C {devices/iopin.sym} -300 -400 0 0 {name=p3 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=MP1
W=6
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
C {devices/lab_pin.sym} 20 -330 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l3 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -300 0 0 {name=MP2
W=120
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
C {devices/lab_pin.sym} 420 -330 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l6 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l7 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MN1
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l9 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} -20 0 0 0 {name=l10 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 20 30 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=MN2
W=80
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l13 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 380 0 0 0 {name=l14 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 420 30 0 1 {name=l15 sig_type=std_logic lab=RS}
C {devices/lab_pin.sym} 420 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 200 0 0 {name=R1
L=4.5
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 400 170 0 1 {name=l17 sig_type=std_logic lab=RS}
C {devices/lab_pin.sym} 400 230 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 200 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MS1
W=2
L=0.5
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
C {devices/lab_pin.sym} 820 -30 0 1 {name=l20 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 780 0 0 0 {name=l21 sig_type=std_logic lab=ST}
C {devices/lab_pin.sym} 820 30 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 0 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=MS2
W=0.5
L=20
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
C {devices/lab_pin.sym} 1220 -330 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 -270 0 1 {name=l26 sig_type=std_logic lab=ST}
C {devices/lab_pin.sym} 1220 -300 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=MS3
W=4
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l28 sig_type=std_logic lab=ST}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l29 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -150 0 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -180 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1600 -120 0 1 {name=l33 sig_type=std_logic lab=ST}
