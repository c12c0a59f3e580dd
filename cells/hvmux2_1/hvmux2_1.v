// hvmux2_1: functional model, Y = S ? A1 : A0 (with S unknown, Y is A0 where A0 == A1, else x).
// The library Verilog adds specify delays from the Liberty.
// With USE_POWER_PINS: the schematic's power pins VDD, VSS and the wells VNW, VPW (no function).
module hvmux2_1 (A0, A1, S, Y
`ifdef USE_POWER_PINS
  , VDD, VSS, VNW, VPW
`endif
  );
  input A0;
  input A1;
  input S;
  output Y;
`ifdef USE_POWER_PINS
  inout VDD, VSS, VNW, VPW;
`endif
  assign Y = S ? A1 : A0;
endmodule
