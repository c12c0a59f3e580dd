* hvnand2_1: Y = !(A & B).  Hand-written schematic (never derived from the layout).
* Stack order: MN0 (gate A) sits next to the output Y, MN1 (gate B) next to VSS; n1 is the
* node between them.  The pMOS are in parallel.  W is per device (the layout's two-finger
* Magic devices give one finger each).
* Tapless: the pMOS bodies are the NWell (pin VNW), the nMOS bodies the p-substrate (pin VPW);
* the block ties VNW to VDD and VPW to VSS (global_connect), the row's hvtap cells do it in silicon.
.SUBCKT hvnand2_1 A B Y VDD VSS VNW VPW
MN0 Y A n1 VPW sg13_hv_nmos w=1.20u l=0.45u
MN1 n1 B VSS VPW sg13_hv_nmos w=1.20u l=0.45u
MP0 Y A VDD VNW sg13_hv_pmos w=1.50u l=0.40u
MP1 Y B VDD VNW sg13_hv_pmos w=1.50u l=0.40u
.ENDS hvnand2_1
