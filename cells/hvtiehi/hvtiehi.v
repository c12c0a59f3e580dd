// hvtiehi: functional model, a constant 1 (a tie cell has no timing arc).
// With USE_POWER_PINS: the schematic's power pins VDD, VSS and the wells VNW, VPW (no function).
module hvtiehi (L_HI
`ifdef USE_POWER_PINS
  , VDD, VSS, VNW, VPW
`endif
  );
  output L_HI;
`ifdef USE_POWER_PINS
  inout VDD, VSS, VNW, VPW;
`endif
  buf (L_HI, 1'b1);
endmodule
