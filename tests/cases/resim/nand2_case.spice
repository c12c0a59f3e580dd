* nand2_case: Y = !(A&B), four hv devices (schematic).  A test case of tests/test_resim.py for the
* bench's handling of a cell with two inputs, four leakage states and two power arcs; not a cell
* of the library.
.subckt nand2_case A B VDD VSS Y
X0 Y A n1 VSS sg13_hv_nmos w=0.74u l=0.45u
X1 n1 B VSS VSS sg13_hv_nmos w=0.74u l=0.45u
X2 Y A VDD VDD sg13_hv_pmos w=1.5u l=0.4u
X3 Y B VDD VDD sg13_hv_pmos w=1.5u l=0.4u
C0 Y VSS 2f
.ends
