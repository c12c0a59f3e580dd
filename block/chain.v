// chain: a double-edge shift register of 11 flops (hvdetffk_1, hvdetffs_1, hvdetffr_1 in turn) clocked by CLK,
// 5 logic stage(s) between two flops (hvinv_1, hvnand2_1, hvbuf_2, hvinv_2, hvinv_4, hvnor2_1, hvmux2_1 in turn, 50 in all); written by lurdet.flow.chain, do not edit
// hvdetffk_1: D -> Q on both edges of CLK (non-inverting)
// hvinv_1: A -> Y (inverting)
// hvnand2_1: A -> Y (inverting); B = 1'b1 (tie cell hvtiehi, inserted by the flow)
// hvbuf_2: A -> Y (non-inverting)
// hvinv_2: A -> Y (inverting)
// hvinv_4: A -> Y (inverting)
// hvdetffs_1: D -> Q_N on both edges of CLK (inverting)
// hvnor2_1: A -> Y (inverting); B = 1'b0 (tie cell hvtielo, inserted by the flow)
// hvmux2_1: A0 -> Y (non-inverting); A1 = 1'b0 (tie cell hvtielo, inserted by the flow), S = 1'b0 (tie cell hvtielo, inserted by the flow)
// hvdetffr_1: D -> Q on both edges of CLK (non-inverting); RESET_B = rst_n (active low: state 0 whatever CLK)
// after edge k of CLK (rising and falling edges counted alike): out = in as sampled at edge k - 10, while rst_n = 1
module chain (CLK, in, rst_n, out);
  input CLK;
  input in;
  input rst_n;
  output out;
  wire n1;
  wire n2;
  wire n3;
  wire n4;
  wire n5;
  wire n6;
  wire n7;
  wire n8;
  wire n9;
  wire n10;
  wire n11;
  wire n12;
  wire n13;
  wire n14;
  wire n15;
  wire n16;
  wire n17;
  wire n18;
  wire n19;
  wire n20;
  wire n21;
  wire n22;
  wire n23;
  wire n24;
  wire n25;
  wire n26;
  wire n27;
  wire n28;
  wire n29;
  wire n30;
  wire n31;
  wire n32;
  wire n33;
  wire n34;
  wire n35;
  wire n36;
  wire n37;
  wire n38;
  wire n39;
  wire n40;
  wire n41;
  wire n42;
  wire n43;
  wire n44;
  wire n45;
  wire n46;
  wire n47;
  wire n48;
  wire n49;
  wire n50;
  wire n51;
  wire n52;
  wire n53;
  wire n54;
  wire n55;
  wire n56;
  wire n57;
  wire n58;
  wire n59;
  wire n60;
  hvdetffk_1 u0 (.CLK(CLK), .D(in), .Q(n1));
  hvinv_1 u1 (.A(n1), .Y(n2));
  hvnand2_1 u2 (.A(n2), .B(1'b1), .Y(n3));
  hvbuf_2 u3 (.A(n3), .Y(n4));
  hvinv_2 u4 (.A(n4), .Y(n5));
  hvinv_4 u5 (.A(n5), .Y(n6));
  hvdetffs_1 u6 (.CLK(CLK), .D(n6), .Q_N(n7));
  hvnor2_1 u7 (.A(n7), .B(1'b0), .Y(n8));
  hvmux2_1 u8 (.A0(n8), .A1(1'b0), .S(1'b0), .Y(n9));
  hvinv_1 u9 (.A(n9), .Y(n10));
  hvnand2_1 u10 (.A(n10), .B(1'b1), .Y(n11));
  hvbuf_2 u11 (.A(n11), .Y(n12));
  hvdetffr_1 u12 (.CLK(CLK), .D(n12), .RESET_B(rst_n), .Q(n13));
  hvinv_2 u13 (.A(n13), .Y(n14));
  hvinv_4 u14 (.A(n14), .Y(n15));
  hvnor2_1 u15 (.A(n15), .B(1'b0), .Y(n16));
  hvmux2_1 u16 (.A0(n16), .A1(1'b0), .S(1'b0), .Y(n17));
  hvinv_1 u17 (.A(n17), .Y(n18));
  hvdetffk_1 u18 (.CLK(CLK), .D(n18), .Q(n19));
  hvnand2_1 u19 (.A(n19), .B(1'b1), .Y(n20));
  hvbuf_2 u20 (.A(n20), .Y(n21));
  hvinv_2 u21 (.A(n21), .Y(n22));
  hvinv_4 u22 (.A(n22), .Y(n23));
  hvnor2_1 u23 (.A(n23), .B(1'b0), .Y(n24));
  hvdetffs_1 u24 (.CLK(CLK), .D(n24), .Q_N(n25));
  hvmux2_1 u25 (.A0(n25), .A1(1'b0), .S(1'b0), .Y(n26));
  hvinv_1 u26 (.A(n26), .Y(n27));
  hvnand2_1 u27 (.A(n27), .B(1'b1), .Y(n28));
  hvbuf_2 u28 (.A(n28), .Y(n29));
  hvinv_2 u29 (.A(n29), .Y(n30));
  hvdetffr_1 u30 (.CLK(CLK), .D(n30), .RESET_B(rst_n), .Q(n31));
  hvinv_4 u31 (.A(n31), .Y(n32));
  hvnor2_1 u32 (.A(n32), .B(1'b0), .Y(n33));
  hvmux2_1 u33 (.A0(n33), .A1(1'b0), .S(1'b0), .Y(n34));
  hvinv_1 u34 (.A(n34), .Y(n35));
  hvnand2_1 u35 (.A(n35), .B(1'b1), .Y(n36));
  hvdetffk_1 u36 (.CLK(CLK), .D(n36), .Q(n37));
  hvbuf_2 u37 (.A(n37), .Y(n38));
  hvinv_2 u38 (.A(n38), .Y(n39));
  hvinv_4 u39 (.A(n39), .Y(n40));
  hvnor2_1 u40 (.A(n40), .B(1'b0), .Y(n41));
  hvmux2_1 u41 (.A0(n41), .A1(1'b0), .S(1'b0), .Y(n42));
  hvdetffs_1 u42 (.CLK(CLK), .D(n42), .Q_N(n43));
  hvinv_1 u43 (.A(n43), .Y(n44));
  hvnand2_1 u44 (.A(n44), .B(1'b1), .Y(n45));
  hvbuf_2 u45 (.A(n45), .Y(n46));
  hvinv_2 u46 (.A(n46), .Y(n47));
  hvinv_4 u47 (.A(n47), .Y(n48));
  hvdetffr_1 u48 (.CLK(CLK), .D(n48), .RESET_B(rst_n), .Q(n49));
  hvnor2_1 u49 (.A(n49), .B(1'b0), .Y(n50));
  hvmux2_1 u50 (.A0(n50), .A1(1'b0), .S(1'b0), .Y(n51));
  hvinv_1 u51 (.A(n51), .Y(n52));
  hvnand2_1 u52 (.A(n52), .B(1'b1), .Y(n53));
  hvbuf_2 u53 (.A(n53), .Y(n54));
  hvdetffk_1 u54 (.CLK(CLK), .D(n54), .Q(n55));
  hvinv_2 u55 (.A(n55), .Y(n56));
  hvinv_4 u56 (.A(n56), .Y(n57));
  hvnor2_1 u57 (.A(n57), .B(1'b0), .Y(n58));
  hvmux2_1 u58 (.A0(n58), .A1(1'b0), .S(1'b0), .Y(n59));
  hvinv_1 u59 (.A(n59), .Y(n60));
  hvdetffs_1 u60 (.CLK(CLK), .D(n60), .Q_N(out));
endmodule
