* net_caps case: C0 joins net A to its own node A.t0 (counted on no net), C1 couples A and B
* (3f on each), C2 is B's ground capacitance (1f).
.subckt self_cap A B
C0 A A.t0 4f
C1 A B 3f
C2 B.t1 VSS 1f
.ends
