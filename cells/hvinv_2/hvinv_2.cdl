* hvinv_2: Y = !A, drive 2.  Hand-written schematic (never derived from the layout).
* Two fingers of hvinv_1's devices per type, in parallel (W is per device: the layout's two
* single-finger Magic devices of each type share one drain diffusion).
* Tapless: the pMOS bodies are the NWell (pin VNW), the nMOS bodies the p-substrate (pin VPW); the
* block ties VNW to VDD and VPW to VSS (global_connect), the row's hvtap cells do it in silicon.
.SUBCKT hvinv_2 A Y VDD VSS VNW VPW
MN0 Y A VSS VPW sg13_hv_nmos w=0.74u l=0.45u
MN1 Y A VSS VPW sg13_hv_nmos w=0.74u l=0.45u
MP0 Y A VDD VNW sg13_hv_pmos w=1.50u l=0.40u
MP1 Y A VDD VNW sg13_hv_pmos w=1.50u l=0.40u
.ENDS hvinv_2
