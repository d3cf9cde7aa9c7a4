* Vicsa row decoder

.subckt vicsa_rowdec A5 A4 A3 A2 WLEN
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VDD VSS

* Make address complements
xinv5 A5 A5_N VDD VSS vicsa_inv
xinv4 A4 A4_N VDD VSS vicsa_inv
xinv3 A3 A3_N VDD VSS vicsa_inv
xinv2 A2 A2_N VDD VSS vicsa_inv

* Predecode A5 A4
xpre54_0 A5 A4 P54_0 VDD VSS vicsa_nor2
xpre54_1 A5 A4_N P54_1 VDD VSS vicsa_nor2
xpre54_2 A5_N A4 P54_2 VDD VSS vicsa_nor2
xpre54_3 A5_N A4_N P54_3 VDD VSS vicsa_nor2

* Predecode A3 A2
xpre32_0 A3 A2 P32_0 VDD VSS vicsa_nor2
xpre32_1 A3 A2_N P32_1 VDD VSS vicsa_nor2
xpre32_2 A3_N A2 P32_2 VDD VSS vicsa_nor2
xpre32_3 A3_N A2_N P32_3 VDD VSS vicsa_nor2

* Gate the word-line enable into the A5 A4 lines
* Only the addressed group of four rows sees WLEN, so the other twelve row
* gates stay still. The two gates also hold the word line back behind SEL.
xgate54_0 WLEN P54_0 G54_0_N VDD VSS vicsa_nand2
xline54_0 G54_0_N G54_0 VDD VSS vicsa_inv
xgate54_1 WLEN P54_1 G54_1_N VDD VSS vicsa_nand2
xline54_1 G54_1_N G54_1 VDD VSS vicsa_inv
xgate54_2 WLEN P54_2 G54_2_N VDD VSS vicsa_nand2
xline54_2 G54_2_N G54_2 VDD VSS vicsa_inv
xgate54_3 WLEN P54_3 G54_3_N VDD VSS vicsa_nand2
xline54_3 G54_3_N G54_3 VDD VSS vicsa_inv

* Add decoder column wires over 16 rows at an assumed 3 um pitch and 0.15 fF/um
cwlen WLEN VSS 7f
cg54_0 G54_0 VSS 7f
cg54_1 G54_1 VSS 7f
cg54_2 G54_2 VSS 7f
cg54_3 G54_3 VSS 7f
cp32_0 P32_0 VSS 7f
cp32_1 P32_1 VSS 7f
cp32_2 P32_2 VSS 7f
cp32_3 P32_3 VSS 7f

* Decode and drive the word lines
* The gated line sits on the input next to the output because it arrives last.
xnand0 G54_0 P32_0 WL0_N VDD VSS vicsa_nand2
xdrive0 WL0_N WL0 VDD VSS vicsa_wldrv
xnand1 G54_0 P32_1 WL1_N VDD VSS vicsa_nand2
xdrive1 WL1_N WL1 VDD VSS vicsa_wldrv
xnand2 G54_0 P32_2 WL2_N VDD VSS vicsa_nand2
xdrive2 WL2_N WL2 VDD VSS vicsa_wldrv
xnand3 G54_0 P32_3 WL3_N VDD VSS vicsa_nand2
xdrive3 WL3_N WL3 VDD VSS vicsa_wldrv
xnand4 G54_1 P32_0 WL4_N VDD VSS vicsa_nand2
xdrive4 WL4_N WL4 VDD VSS vicsa_wldrv
xnand5 G54_1 P32_1 WL5_N VDD VSS vicsa_nand2
xdrive5 WL5_N WL5 VDD VSS vicsa_wldrv
xnand6 G54_1 P32_2 WL6_N VDD VSS vicsa_nand2
xdrive6 WL6_N WL6 VDD VSS vicsa_wldrv
xnand7 G54_1 P32_3 WL7_N VDD VSS vicsa_nand2
xdrive7 WL7_N WL7 VDD VSS vicsa_wldrv
xnand8 G54_2 P32_0 WL8_N VDD VSS vicsa_nand2
xdrive8 WL8_N WL8 VDD VSS vicsa_wldrv
xnand9 G54_2 P32_1 WL9_N VDD VSS vicsa_nand2
xdrive9 WL9_N WL9 VDD VSS vicsa_wldrv
xnand10 G54_2 P32_2 WL10_N VDD VSS vicsa_nand2
xdrive10 WL10_N WL10 VDD VSS vicsa_wldrv
xnand11 G54_2 P32_3 WL11_N VDD VSS vicsa_nand2
xdrive11 WL11_N WL11 VDD VSS vicsa_wldrv
xnand12 G54_3 P32_0 WL12_N VDD VSS vicsa_nand2
xdrive12 WL12_N WL12 VDD VSS vicsa_wldrv
xnand13 G54_3 P32_1 WL13_N VDD VSS vicsa_nand2
xdrive13 WL13_N WL13 VDD VSS vicsa_wldrv
xnand14 G54_3 P32_2 WL14_N VDD VSS vicsa_nand2
xdrive14 WL14_N WL14 VDD VSS vicsa_wldrv
xnand15 G54_3 P32_3 WL15_N VDD VSS vicsa_nand2
xdrive15 WL15_N WL15 VDD VSS vicsa_wldrv

.ends vicsa_rowdec
