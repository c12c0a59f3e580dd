* net_resistance case: net N's resistors join N.t0 and N.t1 but never reach the node N itself.
.subckt no_root N
R0 N.t0 N.t1 10
.ends
