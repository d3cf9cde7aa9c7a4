* Vicsa column decoder

.subckt vicsa_coldec A1 A0 CAL RDEN WRP
+ SEL0 SEL1 SEL2 SEL3 SEL0_N SEL1_N SEL2_N SEL3_N WE0 WE1 WE2 WE3
+ VDD VSS

* Make address complements
xinv1 A1 A1_N VDD VSS vicsa_inv
xinv0 A0 A0_N VDD VSS vicsa_inv

* Decode, with CAL forcing column 0
xzero A1 A0 COL0_ADDR VDD VSS vicsa_nor2
xforce COL0_ADDR CAL COL0_N VDD VSS vicsa_nor2
xcol0 COL0_N COL0 VDD VSS vicsa_inv
xcol1 CAL A1 A0_N COL1 VDD VSS vicsa_nor3
xcol2 CAL A1_N A0 COL2 VDD VSS vicsa_nor3
xcol3 CAL A1_N A0_N COL3 VDD VSS vicsa_nor3

* Gate the selects with the read enable
* SEL only holds the mux legs' small nfets and its wire, so a plain inverter
* drives it. SEL_N carries the wide pfets and keeps the word-line driver.
xselg0 RDEN COL0 SEL0_PRE VDD VSS vicsa_nand2
xseld0 SEL0_PRE SEL0 VDD VSS vicsa_inv
xselm0 SEL0_PRE SEL0_MID VDD VSS vicsa_inv
xseln0 SEL0_MID SEL0_N VDD VSS vicsa_wldrv
xselg1 RDEN COL1 SEL1_PRE VDD VSS vicsa_nand2
xseld1 SEL1_PRE SEL1 VDD VSS vicsa_inv
xselm1 SEL1_PRE SEL1_MID VDD VSS vicsa_inv
xseln1 SEL1_MID SEL1_N VDD VSS vicsa_wldrv
xselg2 RDEN COL2 SEL2_PRE VDD VSS vicsa_nand2
xseld2 SEL2_PRE SEL2 VDD VSS vicsa_inv
xselm2 SEL2_PRE SEL2_MID VDD VSS vicsa_inv
xseln2 SEL2_MID SEL2_N VDD VSS vicsa_wldrv
xselg3 RDEN COL3 SEL3_PRE VDD VSS vicsa_nand2
xseld3 SEL3_PRE SEL3 VDD VSS vicsa_inv
xselm3 SEL3_PRE SEL3_MID VDD VSS vicsa_inv
xseln3 SEL3_MID SEL3_N VDD VSS vicsa_wldrv

* Gate the write enables with WRP
xweg0 WRP COL0 WE0_PRE VDD VSS vicsa_nand2
xwed0 WE0_PRE WE0 VDD VSS vicsa_wldrv
xweg1 WRP COL1 WE1_PRE VDD VSS vicsa_nand2
xwed1 WE1_PRE WE1 VDD VSS vicsa_wldrv
xweg2 WRP COL2 WE2_PRE VDD VSS vicsa_nand2
xwed2 WE2_PRE WE2 VDD VSS vicsa_wldrv
xweg3 WRP COL3 WE3_PRE VDD VSS vicsa_nand2
xwed3 WE3_PRE WE3 VDD VSS vicsa_wldrv

* Add select and write-enable wires across 16 columns at 4 um and 0.15 fF/um
csel0 SEL0 VSS 10f
csel1 SEL1 VSS 10f
csel2 SEL2 VSS 10f
csel3 SEL3 VSS 10f
csel0_n SEL0_N VSS 10f
csel1_n SEL1_N VSS 10f
csel2_n SEL2_N VSS 10f
csel3_n SEL3_N VSS 10f
cwe0 WE0 VSS 10f
cwe1 WE1 VSS 10f
cwe2 WE2 VSS 10f
cwe3 WE3 VSS 10f

.ends vicsa_coldec
