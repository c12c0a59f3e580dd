# Tolerance edges of the energy gate's comparison |sim - table| <= max(rel * |table|, floor)
# (indep/gate.yaml energy_tolerance: rel 1.5 % for internal_power, leakage_power, capacitance).
# scale: the Liberty's figures of one kind are the simulated ones times (1 + pct/100)
scale:
  - {pct: +1.6, pass: false}
  - {pct: -1.6, pass: false}
  - {pct: +1.4, pass: true}
  - {pct: -1.4, pass: true}
# small figures (rel of them under the floor): the table value is half the floor, the simulated
# one that plus frac times the floor
floor:
  - {frac: +1.1, pass: false}
  - {frac: -1.1, pass: false}
  - {frac: +0.9, pass: true}
  - {frac: -0.9, pass: true}
