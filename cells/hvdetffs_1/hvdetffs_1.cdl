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
