v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Vicsa amplifier bias} -400 -900 0 0 0.5 0.5 {}
T {Reference} -400 -420 0 0 0.3 0.3 {}
T {mirror into the VBN diode,
one twentieth of MP2} 40 -260 0 0 0.15 0.15 {}
T {VBP diode, three eighths of a load; its gm
of about 0.2 mS settles the load gates
within the start-up budget, so VBP carries
no added capacitor} 340 -260 0 0 0.15 0.15 {}
T {short L keeps VBN light
so the loop starts fast} 640 -260 0 0 0.15 0.15 {}
T {density ratio 4 at twenty
times MN1's current} 940 -260 0 0 0.15 0.15 {}
T {sets the current} 1240 -260 0 0 0.15 0.15 {}
T {Clamp gate replica} -400 -20 0 0 0.3 0.3 {}
T {the load's headroom and the enable's drop,
a current of the reference through the same
resistor type} 40 140 0 0 0.15 0.15 {}
T {clamp replica near the clamp's
current density, own n-well} 340 140 0 0 0.15 0.15 {}
T {replica current, five times MN1's} 640 140 0 0 0.15 0.15 {}
T {holds the clamp gates while the
X nodes rise at SEN, about 0.8 pF} 940 140 0 0 0.15 0.15 {}
T {Start-up} -400 380 0 0 0.3 0.3 {}
T {pulls VBP down while ST is high} 40 540 0 0 0.15 0.15 {}
T {weak pull-up of ST, about 0.1 uA} 340 540 0 0 0.15 0.15 {}
T {releases ST once VBN carries current} 640 540 0 0 0.15 0.15 {}
T {raises ST with a fast supply ramp, and is
large enough that ST outlasts MS3 when VBN still
holds about 0.3 V from a short power-down} 940 540 0 0 0.15 0.15 {}
T {Trim cascode bias} -400 780 0 0 0.3 0.3 {}
T {sets S, the trim units' summing node, 0.2 to
0.4 V under the supply, a current of the reference
through the same resistor type as R1} 40 940 0 0 0.15 0.15 {}
T {cascode replica, as MCT, with its
body on the supply as MCT's} 340 940 0 0 0.15 0.15 {}
T {replica current, as MN1's} 640 940 0 0 0.15 0.15 {}
C {devices/opin.sym} -400 -840 0 0 {name=p1 lab=VBP}
C {devices/opin.sym} -400 -810 0 0 {name=p2 lab=VCG}
C {devices/opin.sym} -400 -720 0 0 {name=p5 lab=VCT}
C {devices/iopin.sym} -400 -780 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -400 -750 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=MP1
W=1.6
L=1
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -300 0 0 {name=MP2
W=32
L=1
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
C {devices/lab_pin.sym} 320 -330 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l6 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l7 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -300 0 0 {name=MN1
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
C {devices/lab_pin.sym} 620 -330 0 1 {name=l9 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l10 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 620 -270 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -300 0 0 {name=MN2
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
C {devices/lab_pin.sym} 920 -330 0 1 {name=l13 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l14 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 920 -270 0 1 {name=l15 sig_type=std_logic lab=RS}
C {devices/lab_pin.sym} 920 -300 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 -300 0 0 {name=R1
L=3.5
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1200 -330 0 1 {name=l17 sig_type=std_logic lab=RS}
C {devices/lab_pin.sym} 1200 -270 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 100 0 0 {name=RH
L=29.0
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 70 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 130 0 1 {name=l21 sig_type=std_logic lab=HR}
C {devices/lab_pin.sym} -20 100 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 100 0 0 {name=MRC
W=5
L=0.5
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
C {devices/lab_pin.sym} 320 70 0 1 {name=l23 sig_type=std_logic lab=HR}
C {devices/lab_pin.sym} 280 100 0 0 {name=l24 sig_type=std_logic lab=VCG}
C {devices/lab_pin.sym} 320 130 0 1 {name=l25 sig_type=std_logic lab=VCG}
C {devices/lab_pin.sym} 320 100 0 1 {name=l26 sig_type=std_logic lab=HR}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 100 0 0 {name=MNC
W=5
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
C {devices/lab_pin.sym} 620 70 0 1 {name=l27 sig_type=std_logic lab=VCG}
C {devices/lab_pin.sym} 580 100 0 0 {name=l28 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 620 130 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 100 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 100 0 0 {name=C3 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 70 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 900 130 0 1 {name=l32 sig_type=std_logic lab=VCG}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MS1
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
C {devices/lab_pin.sym} 20 470 0 1 {name=l33 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} -20 500 0 0 {name=l34 sig_type=std_logic lab=ST}
C {devices/lab_pin.sym} 20 530 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 500 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 500 0 0 {name=MS2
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
C {devices/lab_pin.sym} 320 470 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 500 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 530 0 1 {name=l39 sig_type=std_logic lab=ST}
C {devices/lab_pin.sym} 320 500 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 500 0 0 {name=MS3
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
C {devices/lab_pin.sym} 620 470 0 1 {name=l41 sig_type=std_logic lab=ST}
C {devices/lab_pin.sym} 580 500 0 0 {name=l42 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 620 530 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 500 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 500 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 470 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 900 530 0 1 {name=l46 sig_type=std_logic lab=ST}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 900 0 0 {name=MTD
W=16
L=0.5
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
C {devices/lab_pin.sym} 320 870 0 1 {name=l50 sig_type=std_logic lab=HT}
C {devices/lab_pin.sym} 280 900 0 0 {name=l51 sig_type=std_logic lab=VCT}
C {devices/lab_pin.sym} 320 930 0 1 {name=l52 sig_type=std_logic lab=VCT}
C {devices/lab_pin.sym} 320 900 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 900 0 0 {name=MNT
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
C {devices/lab_pin.sym} 620 870 0 1 {name=l54 sig_type=std_logic lab=VCT}
C {devices/lab_pin.sym} 580 900 0 0 {name=l55 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 620 930 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 900 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 900 0 0 {name=RT
L=180
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 870 0 1 {name=l62 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 930 0 1 {name=l63 sig_type=std_logic lab=HT}
C {devices/lab_pin.sym} -20 900 0 0 {name=l64 sig_type=std_logic lab=VSS}
