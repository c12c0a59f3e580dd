* net_resistance case: net N's nodes N.t5 and N.t6 are joined to each other but to nothing
* that reaches N: an error, not a net without them.
.subckt unreached N
R0 N N.t0 10
R1 N.t5 N.t6 3
.ends
