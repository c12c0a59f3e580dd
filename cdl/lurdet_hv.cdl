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

* hvdetffs_1: double-edge flip-flop, the port of the keeperless Schmitt-trigger DETFF (its paper,
* Sec. II.B-C, Fig. 3).  Hand-written schematic (never derived from the layout).
* Upper path (samples while CLK is high, shows while CLK is low):
*   D -MN1(CLK)- n3 -[Schmitt 2: MP6-MP8 / MN6-MN8]- n4 -MP2(CLK)- nq
* Lower path (samples while CLK is low, shows while CLK is high):
*   D -MP1(CLK)- n1 -[Schmitt 1: MP3-MP5 / MN3-MN5]- n2 -MN2(CLK)- nq
* Each Schmitt trigger: VDD -MP4- p1 -MP3- n2 -MN3- m1 -MN4- VSS (gates n1); MP5 (gate n2) from
* p1 to VSS and MN5 (gate n2) from m1 to VDD are the feedback devices.  No keeper, no inverted
* clock.  Output: nq reaches only VDD - Vtn (through MN2) or |Vtp| (through MP2); MN9/MP9 (nqb)
* is ratioed against the half-open pass device, MN10/MP10 then drives Q_N rail to rail.
* Q_N = !D after either edge (the kit's name for an inverted flop output).
* Widths: pass devices 1.0 um (Sec. II.C); MP4/MP7 and MN4/MN7 from Eq. (1) and (2)
* (python -m lurdet.schmitt: VSPL 1.90 V, VSPH 1.65 V; cell.yaml says why); MP3 = MP4,
* MN3 = MN4; the feedback devices
* MP5/MN5/MP8/MN8 at the minimum contacted width 0.30 um.  Minimum hv lengths throughout.
* Tapless: pMOS bodies on the NWell (VNW), nMOS bodies on the p-substrate (VPW).
.SUBCKT hvdetffs_1 CLK D Q_N VDD VSS VNW VPW
MN1 D CLK n3 VPW sg13_hv_nmos w=1.00u l=0.45u
MP1 D CLK n1 VNW sg13_hv_pmos w=1.00u l=0.40u
MP4 VDD n1 p1 VNW sg13_hv_pmos w=1.69u l=0.40u
MP3 p1 n1 n2 VNW sg13_hv_pmos w=1.69u l=0.40u
MP5 p1 n2 VSS VNW sg13_hv_pmos w=0.30u l=0.40u
MN3 n2 n1 m1 VPW sg13_hv_nmos w=0.65u l=0.45u
MN4 m1 n1 VSS VPW sg13_hv_nmos w=0.65u l=0.45u
MN5 m1 n2 VDD VPW sg13_hv_nmos w=0.30u l=0.45u
MP7 VDD n3 p2 VNW sg13_hv_pmos w=1.69u l=0.40u
MP6 p2 n3 n4 VNW sg13_hv_pmos w=1.69u l=0.40u
MP8 p2 n4 VSS VNW sg13_hv_pmos w=0.30u l=0.40u
MN6 n4 n3 m2 VPW sg13_hv_nmos w=0.65u l=0.45u
MN7 m2 n3 VSS VPW sg13_hv_nmos w=0.65u l=0.45u
MN8 m2 n4 VDD VPW sg13_hv_nmos w=0.30u l=0.45u
MN2 n2 CLK nq VPW sg13_hv_nmos w=1.00u l=0.45u
MP2 n4 CLK nq VNW sg13_hv_pmos w=1.00u l=0.40u
MN9 nqb nq VSS VPW sg13_hv_nmos w=0.50u l=0.45u
MP9 nqb nq VDD VNW sg13_hv_pmos w=1.00u l=0.40u
MN10 Q_N nqb VSS VPW sg13_hv_nmos w=0.74u l=0.45u
MP10 Q_N nqb VDD VNW sg13_hv_pmos w=1.50u l=0.40u
.ENDS hvdetffs_1

* hvdetffr_1: the production double-edge flip-flop: static, full swing, asynchronous active-low
* reset.  Hand-written schematic (never derived from the layout).
* Two static latches in parallel and a clocked output mux (no pass device leaves a degraded level:
* every pass device is a transmission gate, every storage node is driven by a full CMOS stage):
*   latch A, transparent while CLK is low, holds while CLK is high (takes D on the rising edge):
*     D -TA(n: CKB, p: CLK)- LA -[NAND LA, RESET_B]- LAB;  LAB -[FA: clocked inverter, on while
*     CLK is high]- LA
*   latch B, transparent while CLK is high, holds while CLK is low (takes D on the falling edge):
*     D -TB(n: CLK, p: CKB)- LB -[NAND LB, RESET_B]- LBB;  LBB -[FB: on while CLK is low]- LB
*   output mux: LAB -MA(n: CLK, p: CKB)- QB while CLK is high (latch A holds), LBB -MB(n: CKB,
*     p: CLK)- QB while CLK is low (latch B holds);  QB -[IQ]- Q;  CLK -[I0]- CKB
* Q = D after either edge.  RESET_B low: both NANDs put LAB = LBB = 1 (the holding latch's
* feedback then keeps LA / LB at 0), QB = 1 whatever CLK, Q = 0.
* Stacks: the clocked device of each clocked inverter next to its output; the reset device of
* each NAND next to VSS.  Minimum hv lengths.
* Widths for the energy per bit (GAPS G5): gates on CKB, LAB and LBB narrow, the feedback
* inverters' CLK devices (MNFA1, MPFB1) wide; the reasons in hvdetffr_1.py.
* State-holding stack nodes (lurdet.radiation.holding on the extraction): FNA and FPA, the series
* nodes of FA's stacks, hold the state while CLK is high (MNFA1 / MPFA1 join them to LA); FNB and
* FPB, FB's, while CLK is low.  XA / XB (the NANDs' n stacks) sit on VSS through the reset
* device.  The layout labels all six (texts on Activ), so the extraction keeps these names.
* Tapless: pMOS bodies on the NWell (VNW), nMOS bodies on the p-substrate (VPW).
.SUBCKT hvdetffr_1 CLK D RESET_B Q VDD VSS VNW VPW
MN0 CKB CLK VSS VPW sg13_hv_nmos w=0.50u l=0.45u
MP0 CKB CLK VDD VNW sg13_hv_pmos w=1.00u l=0.40u
MNTA D CKB LA VPW sg13_hv_nmos w=0.35u l=0.45u
MPTA D CLK LA VNW sg13_hv_pmos w=0.45u l=0.40u
MNA1 LAB LA XA VPW sg13_hv_nmos w=0.74u l=0.45u
MNA2 XA RESET_B VSS VPW sg13_hv_nmos w=0.74u l=0.45u
MPA1 LAB LA VDD VNW sg13_hv_pmos w=0.74u l=0.40u
MPA2 LAB RESET_B VDD VNW sg13_hv_pmos w=1.00u l=0.40u
MNFA1 LA CLK FNA VPW sg13_hv_nmos w=1.00u l=0.45u
MNFA2 FNA LAB VSS VPW sg13_hv_nmos w=0.40u l=0.45u
MPFA1 LA CKB FPA VNW sg13_hv_pmos w=0.65u l=0.40u
MPFA2 FPA LAB VDD VNW sg13_hv_pmos w=0.90u l=0.40u
MNTB D CLK LB VPW sg13_hv_nmos w=0.35u l=0.45u
MPTB D CKB LB VNW sg13_hv_pmos w=0.45u l=0.40u
MNB1 LBB LB XB VPW sg13_hv_nmos w=0.74u l=0.45u
MNB2 XB RESET_B VSS VPW sg13_hv_nmos w=0.74u l=0.45u
MPB1 LBB LB VDD VNW sg13_hv_pmos w=0.74u l=0.40u
MPB2 LBB RESET_B VDD VNW sg13_hv_pmos w=1.00u l=0.40u
MNFB1 LB CKB FNB VPW sg13_hv_nmos w=0.45u l=0.45u
MNFB2 FNB LBB VSS VPW sg13_hv_nmos w=0.45u l=0.45u
MPFB1 LB CLK FPB VNW sg13_hv_pmos w=1.50u l=0.40u
MPFB2 FPB LBB VDD VNW sg13_hv_pmos w=0.60u l=0.40u
MNMA LAB CLK QB VPW sg13_hv_nmos w=0.50u l=0.45u
MPMA LAB CKB QB VNW sg13_hv_pmos w=0.45u l=0.40u
MNMB LBB CKB QB VPW sg13_hv_nmos w=0.40u l=0.45u
MPMB LBB CLK QB VNW sg13_hv_pmos w=0.60u l=0.40u
MNQ Q QB VSS VPW sg13_hv_nmos w=0.60u l=0.45u
MPQ Q QB VDD VNW sg13_hv_pmos w=1.20u l=0.40u
.ENDS hvdetffr_1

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

* hvinv_4: Y = !A, drive 4.  Hand-written schematic (never derived from the layout).
* Four fingers of hvinv_1's devices per type, in parallel (W is per device: the layout's two
* two-finger Magic devices of each type give one finger each).
* Tapless: the pMOS bodies are the NWell (pin VNW), the nMOS bodies the p-substrate (pin VPW); the
* block ties VNW to VDD and VPW to VSS (global_connect), the row's hvtap cells do it in silicon.
.SUBCKT hvinv_4 A Y VDD VSS VNW VPW
MN0 Y A VSS VPW sg13_hv_nmos w=0.74u l=0.45u
MN1 Y A VSS VPW sg13_hv_nmos w=0.74u l=0.45u
MN2 Y A VSS VPW sg13_hv_nmos w=0.74u l=0.45u
MN3 Y A VSS VPW sg13_hv_nmos w=0.74u l=0.45u
MP0 Y A VDD VNW sg13_hv_pmos w=1.50u l=0.40u
MP1 Y A VDD VNW sg13_hv_pmos w=1.50u l=0.40u
MP2 Y A VDD VNW sg13_hv_pmos w=1.50u l=0.40u
MP3 Y A VDD VNW sg13_hv_pmos w=1.50u l=0.40u
.ENDS hvinv_4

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
