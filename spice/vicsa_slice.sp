* Vicsa column slice

* One column and its group's amplifier, the part that is later drawn.
.subckt vicsa_slice WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N WE D SEL SEL_N DL DLB VDD VSS VBP VCG VCT SEN SAE CAL
+ T4 T3 T2 T1 T0 OUT VDD_AMP
xcolumn WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N WE D SEL SEL_N DL DLB VDD VSS vicsa_column
xamp DL DLB VBP VCG VCT SEN SAE CAL T4 T3 T2 T1 T0 OUT VDD_AMP VSS vicsa_sa
.ends vicsa_slice
