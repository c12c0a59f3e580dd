* lurdet_hv: hand-written schematics, gathered from cells/*/*.cdl by python -m lurdet.cdl; do not edit here

* hvinv_1: Y = !A.  Hand-written schematic (never derived from the layout).
* Tapless: the pMOS body is the NWell (pin VNW), the nMOS body the p-substrate (pin VPW); the
* block ties VNW to VDD and VPW to VSS (global_connect), the row's hvtap cells do it in silicon.
.SUBCKT hvinv_1 A Y VDD VSS VNW VPW
MN0 Y A VSS VPW sg13_hv_nmos w=0.74u l=0.45u
MP0 Y A VDD VNW sg13_hv_pmos w=1.50u l=0.40u
.ENDS hvinv_1

* hvtap: substrate tie to VSS, NWell tie to VDD.  No devices.
* No VNW / VPW pins: the cell's NWell reaches its VDD rail through the N+ tie and the
* p-substrate its VSS rail through the P+ tie, inside the cell, so its wells are the nets VDD and
* VSS (lurdet.cellcheck.well_nets of its layout; tests/test_lvs.py checks it).
.SUBCKT hvtap VDD VSS
.ENDS hvtap

* hvfill_1: one site of rails and wells.  No devices.
* VNW / VPW: the cell carries a piece of the row's NWell and of its p-substrate that no tie joins
* to a rail inside the cell (lurdet.cellcheck.well_nets of its layout; tests/test_lvs.py checks
* it), so they are pins of their own, tied to VDD / VSS at the block level as a logic cell's.
.SUBCKT hvfill_1 VDD VSS VNW VPW
.ENDS hvfill_1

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

* hvdetffk_1: double-edge flip-flop, the rival: the keeper-and-CKB DETFF (refs 000, Sec. II.A,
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
