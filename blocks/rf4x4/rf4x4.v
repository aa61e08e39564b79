// 4x4 configuration register

module rf4x4 (D, WE, WL, Q);
  input [3:0] D;
  input [1:0] WE;
  input [1:0] WL;
  output [15:0] Q;

  wire [3:0] BL;
  wire [3:0] BL_N;

  // column drivers of the array words
  vl_inv_1 column0_n (.A(D[0]), .Y(BL_N[0]));
  vl_inv_1 column1_n (.A(D[1]), .Y(BL_N[1]));
  vl_inv_1 column2_n (.A(D[2]), .Y(BL_N[2]));
  vl_inv_1 column3_n (.A(D[3]), .Y(BL_N[3]));
  vl_inv_1 column0_p (.A(BL_N[0]), .Y(BL[0]));
  vl_inv_1 column1_p (.A(BL_N[1]), .Y(BL[1]));
  vl_inv_1 column2_p (.A(BL_N[2]), .Y(BL[2]));
  vl_inv_1 column3_p (.A(BL_N[3]), .Y(BL[3]));

  // words 0 and 1, write-enabled latches
  vl_welatch_1 word0_bit0 (.D(D[0]), .WE(WE[0]), .Q(Q[0]));
  vl_welatch_1 word0_bit1 (.D(D[1]), .WE(WE[0]), .Q(Q[1]));
  vl_welatch_1 word0_bit2 (.D(D[2]), .WE(WE[0]), .Q(Q[2]));
  vl_welatch_1 word0_bit3 (.D(D[3]), .WE(WE[0]), .Q(Q[3]));
  vl_welatch_1 word1_bit0 (.D(D[0]), .WE(WE[1]), .Q(Q[4]));
  vl_welatch_1 word1_bit1 (.D(D[1]), .WE(WE[1]), .Q(Q[5]));
  vl_welatch_1 word1_bit2 (.D(D[2]), .WE(WE[1]), .Q(Q[6]));
  vl_welatch_1 word1_bit3 (.D(D[3]), .WE(WE[1]), .Q(Q[7]));

  // words 2 and 3, array bits on the column bit lines
  vl_stbit_1 word2_bit0 (.WL(WL[0]), .BL(BL[0]), .BL_N(BL_N[0]), .Q(Q[8]));
  vl_stbit_1 word2_bit1 (.WL(WL[0]), .BL(BL[1]), .BL_N(BL_N[1]), .Q(Q[9]));
  vl_stbit_1 word2_bit2 (.WL(WL[0]), .BL(BL[2]), .BL_N(BL_N[2]), .Q(Q[10]));
  vl_stbit_1 word2_bit3 (.WL(WL[0]), .BL(BL[3]), .BL_N(BL_N[3]), .Q(Q[11]));
  vl_stbit_1 word3_bit0 (.WL(WL[1]), .BL(BL[0]), .BL_N(BL_N[0]), .Q(Q[12]));
  vl_stbit_1 word3_bit1 (.WL(WL[1]), .BL(BL[1]), .BL_N(BL_N[1]), .Q(Q[13]));
  vl_stbit_1 word3_bit2 (.WL(WL[1]), .BL(BL[2]), .BL_N(BL_N[2]), .Q(Q[14]));
  vl_stbit_1 word3_bit3 (.WL(WL[1]), .BL(BL[3]), .BL_N(BL_N[3]), .Q(Q[15]));
endmodule
