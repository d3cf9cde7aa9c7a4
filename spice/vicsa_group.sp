* Vicsa group

* Four columns on one pair of data lines and one amplifier: bit k of the
* word, columns 4k to 4k+3.
.subckt vicsa_group WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N WE0 WE1 WE2 WE3 D SEL0 SEL1 SEL2 SEL3 SEL0_N SEL1_N SEL2_N SEL3_N VBP VCG VCT SEN SAE CAL
+ T4 T3 T2 T1 T0 OUT VDD VDD_AMP VSS
xslice WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N WE0 D SEL0 SEL0_N DL DLB VDD VSS VBP VCG VCT SEN SAE CAL
+ T4 T3 T2 T1 T0 OUT VDD_AMP vicsa_slice
xcolumn1 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N WE1 D SEL1 SEL1_N DL DLB VDD VSS vicsa_column
xcolumn2 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N WE2 D SEL2 SEL2_N DL DLB VDD VSS vicsa_column
xcolumn3 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N WE3 D SEL3 SEL3_N DL DLB VDD VSS vicsa_column

* Estimate the data lines: metal 2 over four column pitches and down to the
* amplifier, about 30 um at 0.2 fF/um
cdl DL VSS 6f
cdlb DLB VSS 6f
.ends vicsa_group
