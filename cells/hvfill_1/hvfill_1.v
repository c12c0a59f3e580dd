// hvfill_1: filler, no logic
// With USE_POWER_PINS: the schematic's power pins VDD, VSS and the wells VNW, VPW.
module hvfill_1 (
`ifdef USE_POWER_PINS
  VDD, VSS, VNW, VPW
`endif
  );
`ifdef USE_POWER_PINS
  inout VDD, VSS, VNW, VPW;
`endif
endmodule
