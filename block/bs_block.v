// blocksynth test block

// Every logic cell of the library in one small routed block, as a netlist.
// Each bit of a passes two inverters and a buffer to y, and s is buffered
// onto spread, which runs to the sixteen inverters that drive z. The bias
// cell takes its reference current from IREF; VRFN and VRFP have no load
// until the block holds an SRMCML cell. The flow adds bs_tap and bs_fill_1.
module bs_block (
  input  [15:0] a,
  input         s,
  input         IREF,
  output [15:0] y,
  output [15:0] z
);

  wire        spread;
  wire [15:0] stage1, stage2;

  // hold VRFN and VRFP from the reference current
  bs_mcml_bias bias (.IREF(IREF));

  // fan s out over the block
  bs_buf_1 fan (.A(s), .X(spread));

  // lane 0
  bs_inv_1 lane0_first  (.A(a[0]), .Y(stage1[0]));
  bs_inv_1 lane0_second (.A(stage1[0]), .Y(stage2[0]));
  bs_buf_1 lane0_third  (.A(stage2[0]), .X(y[0]));
  bs_inv_1 lane0_load   (.A(spread), .Y(z[0]));

  // lane 1
  bs_inv_1 lane1_first  (.A(a[1]), .Y(stage1[1]));
  bs_inv_1 lane1_second (.A(stage1[1]), .Y(stage2[1]));
  bs_buf_1 lane1_third  (.A(stage2[1]), .X(y[1]));
  bs_inv_1 lane1_load   (.A(spread), .Y(z[1]));

  // lane 2
  bs_inv_1 lane2_first  (.A(a[2]), .Y(stage1[2]));
  bs_inv_1 lane2_second (.A(stage1[2]), .Y(stage2[2]));
  bs_buf_1 lane2_third  (.A(stage2[2]), .X(y[2]));
  bs_inv_1 lane2_load   (.A(spread), .Y(z[2]));

  // lane 3
  bs_inv_1 lane3_first  (.A(a[3]), .Y(stage1[3]));
  bs_inv_1 lane3_second (.A(stage1[3]), .Y(stage2[3]));
  bs_buf_1 lane3_third  (.A(stage2[3]), .X(y[3]));
  bs_inv_1 lane3_load   (.A(spread), .Y(z[3]));

  // lane 4
  bs_inv_1 lane4_first  (.A(a[4]), .Y(stage1[4]));
  bs_inv_1 lane4_second (.A(stage1[4]), .Y(stage2[4]));
  bs_buf_1 lane4_third  (.A(stage2[4]), .X(y[4]));
  bs_inv_1 lane4_load   (.A(spread), .Y(z[4]));

  // lane 5
  bs_inv_1 lane5_first  (.A(a[5]), .Y(stage1[5]));
  bs_inv_1 lane5_second (.A(stage1[5]), .Y(stage2[5]));
  bs_buf_1 lane5_third  (.A(stage2[5]), .X(y[5]));
  bs_inv_1 lane5_load   (.A(spread), .Y(z[5]));

  // lane 6
  bs_inv_1 lane6_first  (.A(a[6]), .Y(stage1[6]));
  bs_inv_1 lane6_second (.A(stage1[6]), .Y(stage2[6]));
  bs_buf_1 lane6_third  (.A(stage2[6]), .X(y[6]));
  bs_inv_1 lane6_load   (.A(spread), .Y(z[6]));

  // lane 7
  bs_inv_1 lane7_first  (.A(a[7]), .Y(stage1[7]));
  bs_inv_1 lane7_second (.A(stage1[7]), .Y(stage2[7]));
  bs_buf_1 lane7_third  (.A(stage2[7]), .X(y[7]));
  bs_inv_1 lane7_load   (.A(spread), .Y(z[7]));

  // lane 8
  bs_inv_1 lane8_first  (.A(a[8]), .Y(stage1[8]));
  bs_inv_1 lane8_second (.A(stage1[8]), .Y(stage2[8]));
  bs_buf_1 lane8_third  (.A(stage2[8]), .X(y[8]));
  bs_inv_1 lane8_load   (.A(spread), .Y(z[8]));

  // lane 9
  bs_inv_1 lane9_first  (.A(a[9]), .Y(stage1[9]));
  bs_inv_1 lane9_second (.A(stage1[9]), .Y(stage2[9]));
  bs_buf_1 lane9_third  (.A(stage2[9]), .X(y[9]));
  bs_inv_1 lane9_load   (.A(spread), .Y(z[9]));

  // lane 10
  bs_inv_1 lane10_first  (.A(a[10]), .Y(stage1[10]));
  bs_inv_1 lane10_second (.A(stage1[10]), .Y(stage2[10]));
  bs_buf_1 lane10_third  (.A(stage2[10]), .X(y[10]));
  bs_inv_1 lane10_load   (.A(spread), .Y(z[10]));

  // lane 11
  bs_inv_1 lane11_first  (.A(a[11]), .Y(stage1[11]));
  bs_inv_1 lane11_second (.A(stage1[11]), .Y(stage2[11]));
  bs_buf_1 lane11_third  (.A(stage2[11]), .X(y[11]));
  bs_inv_1 lane11_load   (.A(spread), .Y(z[11]));

  // lane 12
  bs_inv_1 lane12_first  (.A(a[12]), .Y(stage1[12]));
  bs_inv_1 lane12_second (.A(stage1[12]), .Y(stage2[12]));
  bs_buf_1 lane12_third  (.A(stage2[12]), .X(y[12]));
  bs_inv_1 lane12_load   (.A(spread), .Y(z[12]));

  // lane 13
  bs_inv_1 lane13_first  (.A(a[13]), .Y(stage1[13]));
  bs_inv_1 lane13_second (.A(stage1[13]), .Y(stage2[13]));
  bs_buf_1 lane13_third  (.A(stage2[13]), .X(y[13]));
  bs_inv_1 lane13_load   (.A(spread), .Y(z[13]));

  // lane 14
  bs_inv_1 lane14_first  (.A(a[14]), .Y(stage1[14]));
  bs_inv_1 lane14_second (.A(stage1[14]), .Y(stage2[14]));
  bs_buf_1 lane14_third  (.A(stage2[14]), .X(y[14]));
  bs_inv_1 lane14_load   (.A(spread), .Y(z[14]));

  // lane 15
  bs_inv_1 lane15_first  (.A(a[15]), .Y(stage1[15]));
  bs_inv_1 lane15_second (.A(stage1[15]), .Y(stage2[15]));
  bs_buf_1 lane15_third  (.A(stage2[15]), .X(y[15]));
  bs_inv_1 lane15_load   (.A(spread), .Y(z[15]));

endmodule
