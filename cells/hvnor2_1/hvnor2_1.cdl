* hvnor2_1: Y = !(A | B).  Hand-written schematic (never derived from the layout).
* Stack order: MP0 (gate A) sits next to the output Y, MP1 (gate B) next to VDD; p1 is the
* node between them.  The nMOS are in parallel.  W is per device (the layout draws each device
* as one finger of its own, in two inverter-like frames).
* Tapless: the pMOS bodies are the NWell (pin VNW), the nMOS bodies the p-substrate (pin VPW);
* the block ties VNW to VDD and VPW to VSS (global_connect), the row's hvtap cells do it in silicon.
.SUBCKT hvnor2_1 A B Y VDD VSS VNW VPW
MN0 Y A VSS VPW sg13_hv_nmos w=0.74u l=0.45u
MN1 Y B VSS VPW sg13_hv_nmos w=0.74u l=0.45u
MP0 Y A p1 VNW sg13_hv_pmos w=1.50u l=0.40u
MP1 p1 B VDD VNW sg13_hv_pmos w=1.50u l=0.40u
.ENDS hvnor2_1
