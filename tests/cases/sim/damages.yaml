# Damaged copies of extracted netlists, written by tests/test_sim.py from build/pex/<cell>.spice.
# Each names the gate that must catch it.  Node names follow Magic: net N has nodes N, N.t0, ...
cut_output:
  gate: functional            # lurdet.simgate.functional.check must FAIL
  cell: hvinv_1
  net: Y                      # the cell's output
  recipe: >-
    On every device line (X...), each terminal on net Y (Y or Y.<n>) is renamed to Y_cut.
    The port Y then reaches only the extraction resistors and capacitors: it floats, cut from
    both drains (which still meet on Y_cut, unloaded).
slow_pullup:
  gate: functional            # DC levels stay right; only the settle check can catch it
  cell: hvinv_1
  device_type: p              # the pMOS ...
  series_ohm: 500000          # ... gets 500 kOhm in series with its drain
  recipe: >-
    The pMOS drain terminal is moved to a new node Y_slow, and a resistor of series_ohm joins
    Y_slow to the drain's old node.  With 10 fF the output rises with a time constant of about
    5 ns: it reaches 90 % of VDD about 13.5 ns after the input edge (measured: 13.53 ns typ,
    13.66 ns slow), past the 5 ns settle bound but within the
    20 ns hold, so every DC level still reads right.
rail_leak:
  gate: leakage               # lurdet.simgate.dc.leakage must FAIL for the cell
  cell: hvtap
  ohm: 1.0e9                  # a 1 GOhm path between the rails: 3.3 nA at typ, 3.0 nA at slow
  recipe: >-
    A resistor of `ohm` between ports VDD and VSS is added inside the subcircuit (a resistive
    short, as a Metal1 sliver or a well-to-substrate leak would make).
wrong_model:
  gate: functional            # the comparison is two-sided: a wrong model fails as well
  cell: hvinv_1
  replace: ["not (Y, A);", "buf (Y, A);"]
  recipe: >-
    A copy of cells/hvinv_1/hvinv_1.v whose gate primitive is a buffer; the good extracted
    netlist is then checked against it.
cut_node4:
  gate: seq edges             # lurdet.simgate.seq.edges (the four D-before-edge cases) must FAIL
  cell: hvdetffs_1
  node: n4                    # cells/hvdetffs_1/cell.yaml nodes: Schmitt 2's output
  recipe: >-
    MP2, the pMOS output pass device (gate CLK, channel not on D), passes n4 to nq while CLK is
    low.  Node 4 is found by its devices: MP2's channel net that MN2 (the nMOS output pass
    device) does not share; where the extraction labels the paper's nodes it must be the net
    named n4.  Each MP2 terminal on that net is renamed n4_cut (a node of its own): n4 is
    severed from MP2, nq is left undriven while CLK is low, and the cases of a falling edge
    (D rises / falls before CLK falls) cannot change the output.
leaky_pass:
  gate: seq retention         # lurdet.simgate.seq.retention must FAIL (output held < 10 us)
  cell: hvdetffs_1
  ohm: 1.0e+8
  recipe: >-
    A resistor of `ohm` across MP1, the pMOS input pass device (gate CLK, channel on D), from
    D to its other channel net n1: a leaky pass device.  With the clock stopped high, 0 stored
    and D turned to 1, n1 floats in the good cell; the resistor charges it past Schmitt 1's
    switching point within about 1 us, far inside the 10 us the gate requires.
single_edge_model:
  gate: seq verilog           # lurdet.simgate.seq.verilog must FAIL against the SPICE levels
  replace:                    # the first pair whose text the model holds is applied
    - ["always @(posedge CLK or negedge CLK or negedge RESET_B)",
       "always @(posedge CLK or negedge RESET_B)"]
    - ["always @(posedge CLK or negedge CLK)", "always @(posedge CLK)"]
    - ["@(negedge CLK)", "@(negedge 1'b0)"]
  recipe: >-
    A copy of the seq cell's Verilog model (seq.verilog_model) whose state takes D on the
    rising edge only (a model with a reset keeps it; the third pair: a model with a negedge
    process of its own waits on a constant instead): the edges of the program that are falling and change the state are
    missed, and the comparison with the extracted netlist's levels must say so.
reset_gate_cut:
  gate: seq edges             # the reset segment of lurdet.simgate.seq.edges must FAIL
  cell: hvdetffr_1
  node: LA                    # cells/hvdetffr_1/cell.yaml nodes: latch A's input node
  recipe: >-
    MNA2, latch A's reset nMOS (the NAND's device next to VSS), is found by its nets: the nMOS
    whose gate is RESET_B and whose other channel net is shared with the nMOS gated by LA
    (MNA1).  Its gate terminal is renamed RESET_B_cut, a node of its own: the gate is cut off
    RESET_B and floats (RSHUNT holds it at 0 V), so latch A's NAND can no longer pull LAB low.
    The rising edge then cannot take D = 1: the case released at the Liberty's recovery before
    a rising edge fails (and so do the four cases' D rises before CLK rises).  Until the layout
    gives tests/cases/damage.py a cut of its own, the cut is made in the netlist.
mux_data_swapped:
  gate: functional            # lurdet.simgate.functional.check must FAIL at each corner
  cell: hvmux2_1
  swap_labels: [A0, A1]       # tests/cases/damage.py swap_labels on the layout, then extracted
  recipe: >-
    A copy of hvmux2_1's layout with its A0 and A1 pin labels exchanged (the LVS gate's damaged
    copy, tests/test_lvs.py mux2_data_swapped), extracted by lurdet.verify.pex: the netlist's
    port A0 then reaches the branch that S = 1 selects.  Of the eight input states, those with
    A0 != A1 give Y = !(the model's), so the held-vector comparison must fail.
tie_output_on_rail:
  gate: tielevel              # lurdet.simgate.dc.tie_level must FAIL for the cell
  cell: hvtiehi
  pin_to_rail: [L_HI, VDD]    # tests/cases/damage.py pin_to_rail on the layout, then extracted
  recipe: >-
    A copy of hvtiehi's layout with Metal1 from the L_HI pin up to the VDD rail: the output is
    the rail, not driven through a device.  Magic names the merged net once (VDD), so L_HI is
    no port of the extraction, and the gate must say so (the level alone would pass).
tie_weak:
  gate: tielevel              # lurdet.simgate.dc.tie_level must FAIL for this cell only
  cell: hvtielo
  device_type: n              # the nMOS output device ...
  length_factor: 10           # ... ten times longer (l=0.45u -> 4.5u): a tenth of its drive
  recipe: >-
    The nMOS output device's l is multiplied by length_factor in the extracted netlist: with
    tie.current_a pushed in, the output sits 144 mV (typ) and 257 mV (slow) above VSS, where the
    good cell sits at 13.7 and 21.5 mV: past tie.max_drop_v, while hvtiehi beside it passes.
comparator_stuck_disabling:
  gate: seq data cases        # lurdet.simgate.seqcases.cases must FAIL
  cells: clock_gated          # every cell with cell.yaml clock_gated:
  rail: VDD
  recipe: >-
    tests/cases/sim/comparator.py stuck: the comparator's output ENB (the AOI22's, found by its
    devices: of the two nets gating the transmission gates on CLK, the one the other is not
    driven from) has every device gate on it moved to VDD, the inverter making EN among them:
    EN = 0, ENB = 1 whatever D and Q are.  The clock latch holds, C never moves, no edge takes D:
    the data cases whose edge must take D fail.  The copy's first lines say it is a deliberate
    test bug.
comparator_stuck_enabling:
  gate: seq gated energy      # lurdet.simgate.seqcases.gated_energy must FAIL
  cells: clock_gated
  rail: VSS
  recipe: >-
    As comparator_stuck_disabling with VSS: EN = 1, ENB = 0 whatever D and Q are.  The flop still
    takes D at every edge (the data cases pass: a plain double-edge flop), but C follows CLK at
    every edge with D = Q: the energy check's 'C must not move' fails.  (The LVS side of the same
    damage is the layout's.)
