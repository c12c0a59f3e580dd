// hvnor2_1: functional model (the library Verilog adds specify delays from the Liberty).
// With USE_POWER_PINS: the schematic's power pins VDD, VSS and the wells VNW, VPW (no function).
module hvnor2_1 (A, B, Y
`ifdef USE_POWER_PINS
  , VDD, VSS, VNW, VPW
`endif
  );
  input A;
  input B;
  output Y;
`ifdef USE_POWER_PINS
  inout VDD, VSS, VNW, VPW;
`endif
  nor (Y, A, B);
endmodule
