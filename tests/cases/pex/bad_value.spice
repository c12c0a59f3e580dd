* net_resistance / net_caps case: values that are not SPICE numbers ("10x", "1.2ff").
.subckt bad_value A B
R0 A A.t0 10x
C0 A B 1.2ff
.ends
