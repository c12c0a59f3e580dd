* lurdet_hv: hand-written schematics, gathered from cells/*/*.cdl by python -m lurdet.cdl; do not edit here

* hvinv_1: Y = !A.  Hand-written schematic (never derived from the layout).
.SUBCKT hvinv_1 A Y VDD VSS
MN0 Y A VSS VSS sg13_hv_nmos w=0.74u l=0.45u
MP0 Y A VDD VDD sg13_hv_pmos w=1.50u l=0.40u
.ENDS hvinv_1

* hvtap: substrate tie to VSS, NWell tie to VDD.  No devices.
.SUBCKT hvtap VDD VSS
.ENDS hvtap

* hvfill_1: one site of rails and wells.  No devices.
.SUBCKT hvfill_1 VDD VSS
.ENDS hvfill_1

* hvnand2_1: Y = !(A & B).  Hand-written schematic (never derived from the layout).
* Stack order: MN0 (gate A) sits next to the output Y, MN1 (gate B) next to VSS; n1 is the
* node between them.  The pMOS are in parallel.  W is per device (the layout's two-finger
* Magic devices give one finger each).
.SUBCKT hvnand2_1 A B Y VDD VSS
MN0 Y A n1 VSS sg13_hv_nmos w=1.20u l=0.45u
MN1 n1 B VSS VSS sg13_hv_nmos w=1.20u l=0.45u
MP0 Y A VDD VDD sg13_hv_pmos w=1.50u l=0.40u
MP1 Y B VDD VDD sg13_hv_pmos w=1.50u l=0.40u
.ENDS hvnand2_1
