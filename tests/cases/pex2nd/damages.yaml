# Inputs of tests/test_pex_indep.py (indep/pexcheck.py, the second opinion on the cells'
# capacitance).  The test applies each damage to a copy of build/pex/<cell>.spice (or of
# build/gds/<cell>.gds, or of the kit's rule files) in its own run folder; none is a switch in
# the check.
#
# Every net the check compares, per cell: the ports (signal pins and rails, matched by name) and
# the internal nets (matched by the devices they touch).  A net added or lost on either side
# fails the test.
nets:
  hvinv_1: [A, VDD, VSS, Y]
  hvnand2_1: [A, B, VDD, VSS, Y, a_202_68#]
signal:
  hvinv_1: [A, Y]
  hvnand2_1: [A, B, Y]
# One net's capacitors (every C line on it) multiplied by each factor: that net must fail, on
# the side the factor moves it (x0.5: Magic's figure too low; x2: too high).  Every compared net.
scale: [0.5, 2.0]
# Tolerance edges: Magic's figure of the net set so that (mine - Magic) / Magic is rel - margin
# (passes) and rel + margin (fails), on each side; on the comparison function and through the
# whole check (the net's capacitors scaled in a netlist copy).  The nets: ones that agree.
edge_margin: 0.002
edge_nets: {hvinv_1: Y, hvnand2_1: Y}
# Garbled netlists: each must stop the check with a clear error (PexError naming the fault, CLI
# exit 2), never give a result.
garbled:
  value:        {cell: hvinv_1, op: suffix_first_cap, text: "x",       error: "cannot read the value"}
  short_cap:    {cell: hvinv_1, op: drop_last_token_first_cap,         error: "cannot read the capacitor line"}
  no_ends:      {cell: hvinv_1, op: cut_from, text: ".ends",           error: "has no '.ends'"}
  truncated:    {cell: hvnand2_1, op: keep_lines, count: 8,            error: "has no '.ends'"}
  other_cell:   {cell: hvinv_1, op: rename_subckt, text: "hvinv_2",    error: "want one '.subckt hvinv_1'"}
  unknown_line: {cell: hvnand2_1, op: insert_line, text: "Q1 Y A VSS npn13G2", error: "cannot read the line"}
  continuation: {cell: hvinv_1, op: insert_line, text: "+ 0.1f",       error: "continuation lines"}
  empty:        {cell: hvinv_1, op: empty,                             error: "want one '.subckt hvinv_1'"}
# A net on one side only: a clear error naming it.
missing:
  netlist_no_caps_on_Y:  {cell: hvinv_1, op: drop_caps_of, net: Y,     error: "Y (GDS)"}
  netlist_renames_Y:     {cell: hvinv_1, op: rename_net, net: Y, to: Yx, error: "the GDS labels ['Y'] are not nets of the netlist"}
  gds_without_label_B:   {cell: hvnand2_1, op: drop_label, net: B,     error: "the netlist's ports ['B'] are not labelled in the GDS"}
