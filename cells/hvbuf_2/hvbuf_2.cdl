* hvbuf_2: Y = A, drive 2.  Hand-written schematic (never derived from the layout).
* Stage 1 (MN0/MP0) makes an = !A; stages 2 and 3 (MN1/MP1, MN2/MP2) in parallel drive Y = !an.
* Tapless: pMOS bodies on the NWell (VNW), nMOS bodies on the p-substrate (VPW).
.SUBCKT hvbuf_2 A Y VDD VSS VNW VPW
MN0 an A VSS VPW sg13_hv_nmos w=0.74u l=0.45u
MP0 an A VDD VNW sg13_hv_pmos w=1.50u l=0.40u
MN1 Y an VSS VPW sg13_hv_nmos w=0.74u l=0.45u
MP1 Y an VDD VNW sg13_hv_pmos w=1.50u l=0.40u
MN2 Y an VSS VPW sg13_hv_nmos w=0.74u l=0.45u
MP2 Y an VDD VNW sg13_hv_pmos w=1.50u l=0.40u
.ENDS hvbuf_2
