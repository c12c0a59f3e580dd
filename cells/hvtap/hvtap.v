// hvtap: well and substrate ties, no logic
// With USE_POWER_PINS: the schematic's power pins VDD, VSS (its wells are tied inside).
module hvtap (
`ifdef USE_POWER_PINS
  VDD, VSS
`endif
  );
`ifdef USE_POWER_PINS
  inout VDD, VSS;
`endif
endmodule
