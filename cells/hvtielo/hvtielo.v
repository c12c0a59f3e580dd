// hvtielo: functional model, a constant 0 (a tie cell has no timing arc).
// With USE_POWER_PINS: the schematic's power pins VDD, VSS and the wells VNW, VPW (no function).
module hvtielo (L_LO
`ifdef USE_POWER_PINS
  , VDD, VSS, VNW, VPW
`endif
  );
  output L_LO;
`ifdef USE_POWER_PINS
  inout VDD, VSS, VNW, VPW;
`endif
  buf (L_LO, 1'b0);
endmodule
