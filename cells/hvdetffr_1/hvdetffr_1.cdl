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
