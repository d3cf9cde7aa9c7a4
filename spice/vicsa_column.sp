* Vicsa column of 16 cells
.subckt vicsa_column WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_N WE D SEL SEL_N DL DLB VDD VSS

* cells, row k on WLk
xcell0 BL BLB WL0 VDD VSS vicsa_bitcell
xcell1 BL BLB WL1 VDD VSS vicsa_bitcell
xcell2 BL BLB WL2 VDD VSS vicsa_bitcell
xcell3 BL BLB WL3 VDD VSS vicsa_bitcell
xcell4 BL BLB WL4 VDD VSS vicsa_bitcell
xcell5 BL BLB WL5 VDD VSS vicsa_bitcell
xcell6 BL BLB WL6 VDD VSS vicsa_bitcell
xcell7 BL BLB WL7 VDD VSS vicsa_bitcell
xcell8 BL BLB WL8 VDD VSS vicsa_bitcell
xcell9 BL BLB WL9 VDD VSS vicsa_bitcell
xcell10 BL BLB WL10 VDD VSS vicsa_bitcell
xcell11 BL BLB WL11 VDD VSS vicsa_bitcell
xcell12 BL BLB WL12 VDD VSS vicsa_bitcell
xcell13 BL BLB WL13 VDD VSS vicsa_bitcell
xcell14 BL BLB WL14 VDD VSS vicsa_bitcell
xcell15 BL BLB WL15 VDD VSS vicsa_bitcell

* periphery
xprecharge PRE_N BL BLB VDD vicsa_precharge
xwdrv WE D BL BLB VDD VSS vicsa_wdrv
xmux SEL SEL_N BL BLB DL DLB VDD VSS vicsa_muxleg

* Wire loads are the drawn column's extracted wiring in an array of mirrored
* columns (cell pitch 4.46 um along the word line, 3.12 um along the bitline).
* The drawn slice loses them, so its LVS netlist is this file without its
* capacitors.

* bitlines, 16 cells and the periphery
cbl BL VSS 14f
cblb BLB VSS 14f

* this column's 4.46 um share of each word line
cwl0 WL0 VSS 1.6f
cwl1 WL1 VSS 1.6f
cwl2 WL2 VSS 1.6f
cwl3 WL3 VSS 1.6f
cwl4 WL4 VSS 1.6f
cwl5 WL5 VSS 1.6f
cwl6 WL6 VSS 1.6f
cwl7 WL7 VSS 1.6f
cwl8 WL8 VSS 1.6f
cwl9 WL9 VSS 1.6f
cwl10 WL10 VSS 1.6f
cwl11 WL11 VSS 1.6f
cwl12 WL12 VSS 1.6f
cwl13 WL13 VSS 1.6f
cwl14 WL14 VSS 1.6f
cwl15 WL15 VSS 1.6f
.ends vicsa_column
