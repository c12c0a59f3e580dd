// hvdetffk_1: functional model of a double-edge flip-flop: the state takes D on the rising and on
// the falling edge of CLK; Q = state.  (The library Verilog adds specify delays and timing
// checks from the Liberty.)  With USE_POWER_PINS: the schematic's power pins VDD, VSS and the
// wells VNW, VPW (no function).
module hvdetffk_1 (CLK, D, Q
`ifdef USE_POWER_PINS
  , VDD, VSS, VNW, VPW
`endif
  );
  input CLK;
  input D;
  output Q;
`ifdef USE_POWER_PINS
  inout VDD, VSS, VNW, VPW;
`endif
  reg IQ;
  always @(posedge CLK or negedge CLK) IQ <= D;
  assign Q = IQ;
endmodule
