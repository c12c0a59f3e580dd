# The lurdet_hv block flow: plain OpenROAD, one step after the other.
# Every setting comes from the file named by LURDET_PARAMS (written by lurdet.flow.config from
# tech/row.yaml and tech/spec.yaml); run it through `make block` (python -m lurdet.flow.run).
if {![info exists ::env(LURDET_PARAMS)] || ![file exists $::env(LURDET_PARAMS)]} {
  puts stderr "error: LURDET_PARAMS must name the settings file (run: make block)"
  exit 2
}
source $::env(LURDET_PARAMS)
set rpt $report_dir
file mkdir $rpt

proc step {name} {
  puts "LURDET-STEP $name [clock milliseconds]"
}

# the worst (least) of a list of slacks; an empty list is an error (tests/test_extremes.py runs
# this proc in tclsh on unequal slacks in both orders)
proc lurdet_worst {slacks} {
  if {![llength $slacks]} { error "lurdet_worst: no slack" }
  return [tcl::mathfunc::min {*}$slacks]
}

# ---- design in ------------------------------------------------------------------------------
step read
read_lef $tech_lef
read_lef $cell_lef
define_corners {*}$corners
foreach c $corners {
  read_liberty -corner $c $lib($c)
}
read_verilog $verilog
link_design $design
read_sdc $sdc

# ---- floorplan: rows of our site, tracks of tech/row.yaml, taps, power ----------------------
step floorplan
initialize_floorplan -site $site -die_area $die -core_area $core
foreach t $tracks {
  lassign $t layer xo xp yo yp
  make_tracks $layer -x_offset $xo -x_pitch $xp -y_offset $yo -y_pitch $yp
}
set_routing_layers -signal [lindex $routing_layers 0]-[lindex $routing_layers 1]

step tiecells
# the netlist's constants (lurdet.flow.chain: a tied input where the library has a tie cell)
# each get a tie cell, as from a user's synthesis; repair_tie_fanout spreads them after placement
foreach {tie_cell tie_pin} $tie_cells {
  insert_tiecells $tie_cell/$tie_pin -prefix "TIE_${tie_cell}_"
}

step tapcell
# tap_distance (lurdet.tech.tap_distance) is the largest centre-to-centre tap spacing in a row.
# tapcell's -distance is its checkerboard pitch: alternate rows are offset by it and each row
# gets a tap every 2 x distance, so half of tap_distance keeps every row within it (the flow
# measures the placed taps against tap_distance: lurdet.flow.run.tap_check).
tapcell -distance [expr {$tap_distance / 2.0}] -tapcell_master $tap_master \
  -endcap_master $tap_master

step pdn
add_global_connection -net $vdd -pin_pattern "^${vdd}\$" -power
add_global_connection -net $vss -pin_pattern "^${vss}\$" -ground
# the tapless cells' wells (VNW: NWell, VPW: p-substrate) are pins of their own: tied to the
# rails here by name (no geometry: the row's wells and the hvtap cells tie them in silicon)
foreach {pin rail} $body_ties {
  add_global_connection -net $rail -pin_pattern "^${pin}\$" \
    [expr {$rail eq $vdd ? "-power" : "-ground"}]
}
global_connect
set_voltage_domain -name CORE -power $vdd -ground $vss
define_pdn_grid -name grid -voltage_domains CORE -pins [lindex $ring_layers 0]
add_pdn_ring -grid grid -layers $ring_layers -widths $ring_width -spacings $ring_spacing \
  -core_offsets $ring_core_offset
add_pdn_stripe -grid grid -layer Metal1 -width $rail_width -followpins -extend_to_core_ring
add_pdn_connect -grid grid -layers [list Metal1 [lindex $ring_layers 1]]
add_pdn_connect -grid grid -layers $ring_layers
pdngen

# ---- placement --------------------------------------------------------------------------------
step place_pins
# the chain's input on the left edge, its output on the right
set_io_pin_constraint -pin_names [get_ports -filter "direction == input"] -region left:*
set_io_pin_constraint -pin_names [get_ports -filter "direction == output"] -region right:*
place_pins -hor_layers $pin_layer_hor -ver_layers $pin_layer_ver
step global_placement
global_placement -skip_io
step tie_fanout
# at most max_fanout loads a tie cell, each tie placed near its loads (legalized next)
foreach {tie_cell tie_pin} $tie_cells {
  repair_tie_fanout -max_fanout $max_fanout $tie_cell/$tie_pin
}
step detailed_placement
detailed_placement
check_placement -verbose

# ---- clock tree: buffers only (lurdet.flow.config.cts_buffers), then the clock propagated ----
step cts
# wire RC for the estimates of CTS and the resizer: the tech LEF's per-layer values
set_wire_rc -signal -layer $wire_rc_signal
set_wire_rc -clock -layer $wire_rc_clock
# the DETFFs' CLK pins are sinks (their clock-to-Q arcs mark them; KIT-NOTES)
set clock_sinks [llength [get_pins -of_objects [get_nets $clock_port] -filter "direction == input"]]
puts "LURDET-CTS sinks $clock_sinks"
# TritonCTS splits the sinks until a leaf holds at most the design's max fanout (CTS-0032): the
# flops' CLK pins are heavy (pass devices on CLK) and a leaf of the SDC's max_fanout of them
# passes the buffer's max_capacitance once routed, so the tree is built with cts_max_fanout and
# the SDC's limit is set back for everything after.  No dummy loads: a buffer with a floating
# output would be a net with no extraction.
set_max_fanout $cts_max_fanout [current_design]
clock_tree_synthesis -root_buf $cts_root_buffer -buf_list $cts_buffers -dont_use_dummy_load
set_max_fanout $max_fanout [current_design]
set_propagated_clock [all_clocks]
estimate_parasitics -placement
report_clock_skew -digits 4 > $rpt/clock_skew.rpt
# hold: the clock now arrives one tree later than at the port, the inputs' external delay does
# not: the resizer buffers the short paths (buffers of cts_buffers only, a count-limited run)
step hold
set_dont_use [get_lib_cells -quiet [concat $tap_master $fill_masters]]
repair_timing -hold -hold_margin $hold_margin -max_iterations $repair_iterations -verbose
step cts_legalize
detailed_placement
check_placement -verbose
step filler
filler_placement $fill_masters
global_connect
check_placement -verbose

# ---- routing ----------------------------------------------------------------------------------
step global_route
global_route -verbose
step detailed_route
detailed_route -or_seed $seed -droute_end_iter $drt_end_iter -output_drc $rpt/drt.rpt \
  -verbose 1
set drt_violations [detailed_route_num_drvs]
puts "LURDET-DRT-VIOLATIONS $drt_violations"

# ---- min-area guard: patch any island the router left (see lurdet/flow/minarea.py) ----------
step minarea
proc lurdet_patch {net layer x y dx1 dy1 dx2 dy2} {
  set n [[ord::get_db_block] findNet $net]
  set l [[ord::get_db_tech] findLayer $layer]
  if {$n == "NULL" || $l == "NULL" || [$n getWire] == "NULL"} {
    puts stderr "error: min-area patch for unknown net $net or layer $layer"
    exit 2
  }
  set enc [odb::dbWireEncoder]
  $enc append [$n getWire]
  $enc newPath $l ROUTED
  $enc addPoint $x $y
  $enc addRect $dx1 $dy1 $dx2 $dy2
  $enc end
}
write_def $out_dir/$design.route.def
puts [exec $python -m lurdet.flow.minarea $out_dir/$design.route.def $out_dir/patches.tcl \
  $design 2>@1]
source $out_dir/patches.tcl

# ---- out: before extraction, which re-encodes the wires and drops the router's patch RECTs ---
step write
write_def $out_dir/$design.def
write_verilog $out_dir/$design.v
write_cdl -include_fillers -masters $cdl_masters $out_dir/$design.cdl
write_db $out_dir/$design.odb
# ---- per-corner parasitics from the kit's openrcx rules --------------------------------------
step extract
# one extraction model per run: each corner re-extracts with its own rules file
define_process_corner -ext_model_index 0 X
foreach c $corners {
  extract_parasitics -ext_model_file $rc($c)
  write_spef $out_dir/$design.$c.spef
}
foreach c $corners {
  read_spef -corner $c $out_dir/$design.$c.spef
}

# ---- timing per corner ------------------------------------------------------------------------
step sta
report_parasitic_annotation -report_unannotated > $rpt/parasitics.rpt
foreach c $corners {
  report_checks -path_delay max -scenes $c -fields {slew capacitance} -digits 4 \
    > $rpt/checks_max.$c.rpt
  report_checks -path_delay min -scenes $c -digits 4 > $rpt/checks_min.$c.rpt
  # the sta:: commands answer in seconds: report ns
  set wns [expr {[sta::worst_slack_scene $c max] * 1e9}]
  set tns [expr {[sta::total_negative_slack_scene_cmd $c max] * 1e9}]
  set whs [expr {[sta::worst_slack_scene $c min] * 1e9}]
  set ths [expr {[sta::total_negative_slack_scene_cmd $c min] * 1e9}]
  puts "LURDET-TIMING $c wns [format %.4f $wns] tns [format %.4f $tns] hold_wns [format %.4f $whs] hold_tns [format %.4f $ths]"
  # both edges launch and capture: the worst slack of each launch -> capture edge pair
  foreach mm {max min} {
    foreach l {rise fall} {
      foreach k {rise fall} {
        set pes [find_timing_paths -path_delay $mm -${l}_from [all_clocks] -${k}_to [all_clocks] \
          -scenes $c -group_path_count 1]
        # one path per path group (clk, and asynchronous: the reset's recovery / removal): the
        # worst of them
        if {[llength $pes]} {
          set worst [lurdet_worst [lmap pe $pes {$pe slack}]]
          puts "LURDET-EDGE $c $mm $l $k [format %.4f [expr {$worst * 1e9}]]"
        }
      }
    }
  }
}
# the registers each clock edge triggers (a DETFF: both lists hold every flop; KIT-NOTES)
puts "LURDET-REGISTERS rise [llength [all_registers -rise_clock [all_clocks]]] fall [llength [all_registers -fall_clock [all_clocks]]]"
# the limits, and the clock's pulses at the flops (both edges count: each half period must
# exceed the Liberty's min_pulse_width_high / _low after the tree) and its period
report_check_types -max_slew -max_capacitance -max_fanout -min_pulse_width -min_period \
  -violators > $rpt/limits.rpt
report_check_types -min_pulse_width -digits 4 > $rpt/pulse_width.rpt

report_design_area
step done
