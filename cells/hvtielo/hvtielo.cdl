* hvtielo: L_LO = 0.  Hand-written schematic (never derived from the layout).
* MP0 is diode-connected (gate = drain = m, source VDD): it holds m at VDD, so MN0 (gate m,
* source VSS) is on and drives L_LO to VSS.  L_LO is a device's drain, never a rail net: a
* gate tied through the cell is not on the rail itself.
* Tapless: the pMOS body is the NWell (pin VNW), the nMOS body the p-substrate (pin VPW); the
* block ties VNW to VDD and VPW to VSS (global_connect), the row's hvtap cells do it in silicon.
.SUBCKT hvtielo L_LO VDD VSS VNW VPW
MN0 L_LO m VSS VPW sg13_hv_nmos w=1.08u l=0.45u
MP0 m m VDD VNW sg13_hv_pmos w=1.50u l=0.40u
.ENDS hvtielo
