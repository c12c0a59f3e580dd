* hvdetffcg_1: the clock-gated double-edge flip-flop: static, full swing, asynchronous active-low
* reset.  Hand-written schematic (never derived from the layout).
* The clock-gated DETFF shift-register paper (Sec. II.A, III.A, Fig. 4) gates the flop's internal
* clock C with a comparison of D and Q and keeps C from moving between CLK's edges with a second
* comparison, of CLK and C.  Here:
*   core: hvdetffr_1's two static latches and output mux, clocked by the internal clock C / CB in
*     place of CLK / CKB (latch A transparent while C is low, latch B while C is high; the mux
*     passes the holding latch).  Every core device on C / CB at the least width: C and CB are
*     driven from VDD here (CLK / CKB of hvdetffr_1 partly from the CLK pin).
*   comparator (the paper's D-versus-Q comparator): EN = LAB xor LBB.  One latch is transparent
*     (its NAND output is !D) and the other holds (its output is QB = !Q), so EN = D xor Q, taken
*     where the latches have settled; RESET_B low makes LAB = LBB = 1: EN = 0.  ENB is an AOI22
*     (LAB.LB + LA.LBB, LA = !LAB and LB = !LBB with RESET_B high), EN its inverse.
*   phase latch PH (the paper's CLK-versus-C comparison, stored): while EN = 0 (the clock gated)
*     PH follows CLK xor C: CLK through a transmission gate while C = 0, CLK inverted by a
*     three-high clocked inverter while C = 1; while EN = 1 PH holds (PHB and a clocked inverter).
*   clock latch CL: while EN = 1 CL follows CLK xor PH: CLK through a transmission gate while
*     PH = 0, inverted by a three-high clocked inverter while PH = 1; while EN = 0 CL holds (CB and
*     a clocked inverter).  CB = !CL and C = !CB drive the core.
* Why not the paper's switch: it connects C to CLK only while CLK = C, so after an edge taken with
* the clock gated (D = Q: C held, CLK moved) CLK and C differ, and when D then changes the next CLK
* edge makes them equal: C does not move and the flop loses that edge (D is taken one edge late).
* Here C = CLK xor PH while enabled, with PH = CLK xor C stored while gated: when EN rises PH
* already holds the CLK-versus-C relation, so C does not jump (no asynchronous sampling) and the
* next CLK edge of either direction toggles C (no edge lost).  When EN falls (D = Q again) C holds
* and PH follows from the same value.  With D = Q at an edge C does not move: the core's clock
* devices, CB and C do not switch, only PH, PHB and the clocked inverters' CLK devices.
* Stacks: the clocked devices of each clocked inverter next to its output; the CLK devices of the
* three-high inverters at the rails (disabled, their inner nodes stay at the rail).
* Tapless: pMOS bodies on the NWell (VNW), nMOS bodies on the p-substrate (VPW).
.SUBCKT hvdetffcg_1 CLK D RESET_B Q VDD VSS VNW VPW
* core: hvdetffr_1's latches and output mux on C / CB
MNTA D CB LA VPW sg13_hv_nmos w=0.35u l=0.45u
MPTA D C LA VNW sg13_hv_pmos w=0.45u l=0.40u
MNA1 LAB LA XA VPW sg13_hv_nmos w=0.74u l=0.45u
MNA2 XA RESET_B VSS VPW sg13_hv_nmos w=0.74u l=0.45u
MPA1 LAB LA VDD VNW sg13_hv_pmos w=0.74u l=0.40u
MPA2 LAB RESET_B VDD VNW sg13_hv_pmos w=1.00u l=0.40u
MNFA1 LA C FNA VPW sg13_hv_nmos w=0.35u l=0.45u
MNFA2 FNA LAB VSS VPW sg13_hv_nmos w=0.40u l=0.45u
MPFA1 LA CB FPA VNW sg13_hv_pmos w=0.45u l=0.40u
MPFA2 FPA LAB VDD VNW sg13_hv_pmos w=0.90u l=0.40u
MNTB D C LB VPW sg13_hv_nmos w=0.35u l=0.45u
MPTB D CB LB VNW sg13_hv_pmos w=0.45u l=0.40u
MNB1 LBB LB XB VPW sg13_hv_nmos w=0.74u l=0.45u
MNB2 XB RESET_B VSS VPW sg13_hv_nmos w=0.74u l=0.45u
MPB1 LBB LB VDD VNW sg13_hv_pmos w=0.74u l=0.40u
MPB2 LBB RESET_B VDD VNW sg13_hv_pmos w=1.00u l=0.40u
MNFB1 LB CB FNB VPW sg13_hv_nmos w=0.35u l=0.45u
MNFB2 FNB LBB VSS VPW sg13_hv_nmos w=0.45u l=0.45u
MPFB1 LB C FPB VNW sg13_hv_pmos w=0.45u l=0.40u
MPFB2 FPB LBB VDD VNW sg13_hv_pmos w=0.60u l=0.40u
MNMA LAB C QB VPW sg13_hv_nmos w=0.35u l=0.45u
MPMA LAB CB QB VNW sg13_hv_pmos w=0.45u l=0.40u
MNMB LBB CB QB VPW sg13_hv_nmos w=0.35u l=0.45u
MPMB LBB C QB VNW sg13_hv_pmos w=0.45u l=0.40u
MNQ Q QB VSS VPW sg13_hv_nmos w=0.60u l=0.45u
MPQ Q QB VDD VNW sg13_hv_pmos w=1.20u l=0.40u
* comparator: ENB = !(LAB.LB + LA.LBB), EN = !ENB (EN = 1 while D != Q)
MNE1 ENB LAB XE1 VPW sg13_hv_nmos w=0.35u l=0.45u
MNE2 XE1 LB VSS VPW sg13_hv_nmos w=0.35u l=0.45u
MNE3 ENB LA XE2 VPW sg13_hv_nmos w=0.35u l=0.45u
MNE4 XE2 LBB VSS VPW sg13_hv_nmos w=0.35u l=0.45u
MPE1 YE LAB VDD VNW sg13_hv_pmos w=0.45u l=0.40u
MPE2 YE LB VDD VNW sg13_hv_pmos w=0.45u l=0.40u
MPE3 ENB LA YE VNW sg13_hv_pmos w=0.45u l=0.40u
MPE4 ENB LBB YE VNW sg13_hv_pmos w=0.45u l=0.40u
MNEI EN ENB VSS VPW sg13_hv_nmos w=0.35u l=0.45u
MPEI EN ENB VDD VNW sg13_hv_pmos w=0.45u l=0.40u
* phase latch: PH = CLK xor C while EN = 0, held while EN = 1
MNP1 XP1 ENB CLK VPW sg13_hv_nmos w=0.35u l=0.45u
MNP2 PH CB XP1 VPW sg13_hv_nmos w=0.35u l=0.45u
MPP1 XP2 EN CLK VNW sg13_hv_pmos w=0.45u l=0.40u
MPP2 PH C XP2 VNW sg13_hv_pmos w=0.45u l=0.40u
MPP3 YP1 CLK VDD VNW sg13_hv_pmos w=0.45u l=0.40u
MPP4 YP2 EN YP1 VNW sg13_hv_pmos w=0.45u l=0.40u
MPP5 PH CB YP2 VNW sg13_hv_pmos w=0.45u l=0.40u
MNP3 ZP1 CLK VSS VPW sg13_hv_nmos w=0.35u l=0.45u
MNP4 ZP2 ENB ZP1 VPW sg13_hv_nmos w=0.35u l=0.45u
MNP5 PH C ZP2 VPW sg13_hv_nmos w=0.35u l=0.45u
MNPI PHB PH VSS VPW sg13_hv_nmos w=0.35u l=0.45u
MPPI PHB PH VDD VNW sg13_hv_pmos w=0.45u l=0.40u
MNPF1 FNP PHB VSS VPW sg13_hv_nmos w=0.35u l=0.45u
MNPF2 PH EN FNP VPW sg13_hv_nmos w=0.35u l=0.45u
MPPF1 FPP PHB VDD VNW sg13_hv_pmos w=0.45u l=0.40u
MPPF2 PH ENB FPP VNW sg13_hv_pmos w=0.45u l=0.40u
* clock latch: CL = CLK xor PH while EN = 1, held while EN = 0; CB = !CL, C = !CB
MNC1 XC1 EN CLK VPW sg13_hv_nmos w=0.50u l=0.45u
MNC2 CL PHB XC1 VPW sg13_hv_nmos w=0.35u l=0.45u
MPC1 XC2 ENB CLK VNW sg13_hv_pmos w=0.74u l=0.40u
MPC2 CL PH XC2 VNW sg13_hv_pmos w=0.45u l=0.40u
MPC3 YC1 CLK VDD VNW sg13_hv_pmos w=0.74u l=0.40u
MPC4 YC2 ENB YC1 VNW sg13_hv_pmos w=0.74u l=0.40u
MPC5 CL PHB YC2 VNW sg13_hv_pmos w=0.45u l=0.40u
MNC3 ZC1 CLK VSS VPW sg13_hv_nmos w=0.50u l=0.45u
MNC4 ZC2 EN ZC1 VPW sg13_hv_nmos w=0.50u l=0.45u
MNC5 CL PH ZC2 VPW sg13_hv_nmos w=0.35u l=0.45u
MNCF1 FNC CB VSS VPW sg13_hv_nmos w=0.35u l=0.45u
MNCF2 CL ENB FNC VPW sg13_hv_nmos w=0.35u l=0.45u
MPCF1 FPC CB VDD VNW sg13_hv_pmos w=0.45u l=0.40u
MPCF2 CL EN FPC VNW sg13_hv_pmos w=0.45u l=0.40u
MNCB CB CL VSS VPW sg13_hv_nmos w=0.45u l=0.45u
MPCB CB CL VDD VNW sg13_hv_pmos w=0.74u l=0.40u
MNCC C CB VSS VPW sg13_hv_nmos w=0.50u l=0.45u
MPCC C CB VDD VNW sg13_hv_pmos w=0.90u l=0.40u
.ENDS hvdetffcg_1
