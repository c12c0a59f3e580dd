* net_resistance / net_caps case: net N reaches N.n2 by two paths (N-t0-n2: 10 + 20 = 30 ohm,
* N-t1-n2: 5 + 40 = 45 ohm) and N.t3 behind it (+7): the largest shortest-path resistance of N
* is 37 ohm (52 if the longer path were taken).  Net M: one resistor of 1k.  Capacitors: N-M
* coupling 2f (on both nets), N.t0 to ground 1.5f, M.t0 to ground 500a (0.5f).
.subckt mesh N M
R0 N N.t0 10
R1 N.t0 N.n2 20
R2 N N.t1 5
R3 N.t1 N.n2 40
R4 N.n2 N.t3 7
R5 M M.t0 1k
C0 N M 2f
C1 N.t0 GND 1.5f
C2 M.t0 GND 500a
.ends
