* hvtiehi: L_HI = 1.  Hand-written schematic (never derived from the layout).
* MN0 is diode-connected (gate = drain = n, source VSS): it holds n at VSS, so MP0 (gate n,
* source VDD) is on and drives L_HI to VDD.  L_HI is a device's drain, never a rail net: a
* gate tied through the cell is not on the rail itself.
* Tapless: the pMOS body is the NWell (pin VNW), the nMOS body the p-substrate (pin VPW); the
* block ties VNW to VDD and VPW to VSS (global_connect), the row's hvtap cells do it in silicon.
.SUBCKT hvtiehi L_HI VDD VSS VNW VPW
MN0 n n VSS VPW sg13_hv_nmos w=0.74u l=0.45u
MP0 L_HI n VDD VNW sg13_hv_pmos w=1.50u l=0.40u
.ENDS hvtiehi
