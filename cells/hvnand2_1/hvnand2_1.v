// hvnand2_1: functional model (the library Verilog adds specify delays from the Liberty)
module hvnand2_1 (A, B, Y);
  input A;
  input B;
  output Y;
  nand (Y, A, B);
endmodule
