* hvmux2_1: Y = S ? A1 : A0.  Hand-written schematic (never derived from the layout).
* MNI/MPI make SB = !S.  Two clocked (tri-state) inverters drive the internal node YB:
*   A0 branch, on while S = 0: MN0A (gate A0) next to VSS, MN0B (gate SB) next to YB, n0 between;
*                              MP0A (gate A0) next to VDD, MP0B (gate S) next to YB, p0 between.
*   A1 branch, on while S = 1: MN1A (gate A1) next to VSS, MN1B (gate S) next to YB, n1 between;
*                              MP1A (gate A1) next to VDD, MP1B (gate SB) next to YB, p1 between.
* So in every stack the data device sits at the rail and the select device next to the output
* YB = !(S ? A1 : A0), and the two branches take SB and S on opposite polarities (A0 and A1
* are not interchangeable).  MNO/MPO (hvinv_1's sizes) drive Y = !YB.
* W is per device (the layout's four-finger Magic devices give one finger each).
* Tapless: pMOS bodies on the NWell (VNW), nMOS bodies on the p-substrate (VPW).
.SUBCKT hvmux2_1 A0 A1 S Y VDD VSS VNW VPW
MNI SB S VSS VPW sg13_hv_nmos w=0.74u l=0.45u
MPI SB S VDD VNW sg13_hv_pmos w=1.50u l=0.40u
MN0A n0 A0 VSS VPW sg13_hv_nmos w=0.74u l=0.45u
MN0B YB SB n0 VPW sg13_hv_nmos w=0.74u l=0.45u
MP0A p0 A0 VDD VNW sg13_hv_pmos w=1.50u l=0.40u
MP0B YB S p0 VNW sg13_hv_pmos w=1.50u l=0.40u
MN1A n1 A1 VSS VPW sg13_hv_nmos w=0.74u l=0.45u
MN1B YB S n1 VPW sg13_hv_nmos w=0.74u l=0.45u
MP1A p1 A1 VDD VNW sg13_hv_pmos w=1.50u l=0.40u
MP1B YB SB p1 VNW sg13_hv_pmos w=1.50u l=0.40u
MNO Y YB VSS VPW sg13_hv_nmos w=0.74u l=0.45u
MPO Y YB VDD VNW sg13_hv_pmos w=1.50u l=0.40u
.ENDS hvmux2_1
