// hvdetffcg_1: functional model of a double-edge flip-flop with an asynchronous active-low reset:
// while RESET_B is low the state is 0; otherwise the state takes D on the rising and on the
// falling edge of CLK; Q = state.  (The library Verilog adds specify delays and timing checks
// from the Liberty.)  With USE_POWER_PINS: the schematic's power pins VDD, VSS and the wells
// VNW, VPW (no function).
// The clock gating (cell.yaml) changes no function: an edge taken with D = Q leaves the state as it is.
module hvdetffcg_1 (CLK, D, RESET_B, Q
`ifdef USE_POWER_PINS
  , VDD, VSS, VNW, VPW
`endif
  );
  input CLK;
  input D;
  input RESET_B;
  output Q;
`ifdef USE_POWER_PINS
  inout VDD, VSS, VNW, VPW;
`endif
  reg IQ;
  always @(posedge CLK or negedge CLK or negedge RESET_B)
    if (!RESET_B) IQ <= 1'b0;
    else IQ <= D;
  assign Q = IQ;
endmodule
