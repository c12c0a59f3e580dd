// hvinv_2: functional model (the library Verilog adds specify delays from the Liberty).
// With USE_POWER_PINS: the schematic's power pins VDD, VSS and the wells VNW, VPW (no function).
module hvinv_2 (A, Y
`ifdef USE_POWER_PINS
  , VDD, VSS, VNW, VPW
`endif
  );
  input A;
  output Y;
`ifdef USE_POWER_PINS
  inout VDD, VSS, VNW, VPW;
`endif
  not (Y, A);
endmodule
