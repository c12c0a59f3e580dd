* hvdetffk_1: double-edge flip-flop, the rival: the keeper-and-CKB DETFF (the keeperless Schmitt-trigger DETFF paper, Sec. II.A,
* Fig. 2).  Hand-written schematic (never derived from the layout).
* Four nMOS pass devices, three inverters each with a feedback keeper, I24 making CKB:
*   D -MN21(CLK)- N21 -[I21]- N22 -MN23(CKB)- N25     (samples while CLK is high)
*   D -MN22(CKB)- N23 -[I22]- N24 -MN24(CLK)- N25     (samples while CLK is low)
*   N25 -[I23]- Q;   CLK -[I24]- CKB
* Keepers (pMOS from VDD, gate on the inverter's output) restore the high level the nMOS pass
* devices leave at VDD - Vtn: MP21 on N21 (gate N22), MP22 on N23 (gate N24), MP24 on N25 (gate
* Q, the output keeper).  Ratioed: the pass devices (1.0 um) overcome the keepers (0.30 um).
* Q = D after either edge (non-inverting).  Minimum hv lengths.
* Tapless: pMOS bodies on the NWell (VNW), nMOS bodies on the p-substrate (VPW).
.SUBCKT hvdetffk_1 CLK D Q VDD VSS VNW VPW
MN24I CKB CLK VSS VPW sg13_hv_nmos w=0.50u l=0.45u
MP24I CKB CLK VDD VNW sg13_hv_pmos w=1.00u l=0.40u
MN21 D CLK N21 VPW sg13_hv_nmos w=1.00u l=0.45u
MN22 D CKB N23 VPW sg13_hv_nmos w=1.00u l=0.45u
MN21I N22 N21 VSS VPW sg13_hv_nmos w=0.50u l=0.45u
MP21I N22 N21 VDD VNW sg13_hv_pmos w=1.00u l=0.40u
MP21 N21 N22 VDD VNW sg13_hv_pmos w=0.30u l=0.40u
MN22I N24 N23 VSS VPW sg13_hv_nmos w=0.50u l=0.45u
MP22I N24 N23 VDD VNW sg13_hv_pmos w=1.00u l=0.40u
MP22 N23 N24 VDD VNW sg13_hv_pmos w=0.30u l=0.40u
MN23 N22 CKB N25 VPW sg13_hv_nmos w=1.00u l=0.45u
MN24 N24 CLK N25 VPW sg13_hv_nmos w=1.00u l=0.45u
MN23I Q N25 VSS VPW sg13_hv_nmos w=0.74u l=0.45u
MP23I Q N25 VDD VNW sg13_hv_pmos w=1.50u l=0.40u
MP24 N25 Q VDD VNW sg13_hv_pmos w=0.30u l=0.40u
.ENDS hvdetffk_1
