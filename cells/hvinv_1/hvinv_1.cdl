* hvinv_1: Y = !A.  Hand-written schematic (never derived from the layout).
* Tapless: the pMOS body is the NWell (pin VNW), the nMOS body the p-substrate (pin VPW); the
* block ties VNW to VDD and VPW to VSS (global_connect), the row's hvtap cells do it in silicon.
.SUBCKT hvinv_1 A Y VDD VSS VNW VPW
MN0 Y A VSS VPW sg13_hv_nmos w=0.74u l=0.45u
MP0 Y A VDD VNW sg13_hv_pmos w=1.50u l=0.40u
.ENDS hvinv_1
