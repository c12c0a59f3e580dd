* net_resistance case: a resistor between two nets (A and B.t0) is an error.
.subckt joined A B
R0 A A.t0 10
R1 A.t0 B.t0 5
R2 B B.t0 1
.ends
