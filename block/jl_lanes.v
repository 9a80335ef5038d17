// jl_lanes: lanes of jl_rep_full_1, jl_rep_full_2 and jl_rep_low_1

// VBN, VDD and VSS are left out on purpose. The power grid script joins them
// with add_global_connection, so the router never sees VBN.

module jl_lanes (
  in0_p, in0_n, out0_p, out0_n,
  in1_p, in1_n, out1_p, out1_n,
  in2_p, in2_n, out2_p, out2_n,
  in3_p, in3_n, out3_p, out3_n,
  in4_p, in4_n, out4_p, out4_n,
  in5_p, in5_n, out5_p, out5_n,
  in6_p, in6_n, out6_p, out6_n
);
  input in0_p, in0_n, in1_p, in1_n, in2_p, in2_n, in3_p, in3_n, in4_p, in4_n;
  input in5_p, in5_n, in6_p, in6_n;
  output out0_p, out0_n, out1_p, out1_n, out2_p, out2_n, out3_p, out3_n, out4_p, out4_n;
  output out5_p, out5_n, out6_p, out6_n;

  // Pair nets into repeater K of lane N
  wire l0_s1_p, l0_s1_n, l0_s2_p, l0_s2_n;
  wire l1_s1_p, l1_s1_n, l1_s2_p, l1_s2_n;
  wire l2_s1_p, l2_s1_n, l2_s2_p, l2_s2_n;
  wire l3_s1_p, l3_s1_n, l3_s2_p, l3_s2_n;
  wire l4_s1_p, l4_s1_n, l4_s2_p, l4_s2_n;
  wire l5_s1_p, l5_s1_n, l5_s2_p, l5_s2_n;
  wire l6_s1_p, l6_s1_n, l6_s2_p, l6_s2_n;

  // Lane 0
  jl_rep_full_1 l0_r0 (.A(in0_p),   .A_N(in0_n),   .Z(l0_s1_p), .Z_N(l0_s1_n));
  jl_rep_full_1 l0_r1 (.A(l0_s1_p), .A_N(l0_s1_n), .Z(l0_s2_p), .Z_N(l0_s2_n));
  jl_rep_full_1 l0_r2 (.A(l0_s2_p), .A_N(l0_s2_n), .Z(out0_p),  .Z_N(out0_n));

  // Lane 1
  jl_rep_full_1 l1_r0 (.A(in1_p),   .A_N(in1_n),   .Z(l1_s1_p), .Z_N(l1_s1_n));
  jl_rep_full_1 l1_r1 (.A(l1_s1_p), .A_N(l1_s1_n), .Z(l1_s2_p), .Z_N(l1_s2_n));
  jl_rep_full_1 l1_r2 (.A(l1_s2_p), .A_N(l1_s2_n), .Z(out1_p),  .Z_N(out1_n));

  // Lane 2
  jl_rep_full_1 l2_r0 (.A(in2_p),   .A_N(in2_n),   .Z(l2_s1_p), .Z_N(l2_s1_n));
  jl_rep_full_1 l2_r1 (.A(l2_s1_p), .A_N(l2_s1_n), .Z(l2_s2_p), .Z_N(l2_s2_n));
  jl_rep_full_1 l2_r2 (.A(l2_s2_p), .A_N(l2_s2_n), .Z(out2_p),  .Z_N(out2_n));

  // Lane 3
  jl_rep_full_1 l3_r0 (.A(in3_p),   .A_N(in3_n),   .Z(l3_s1_p), .Z_N(l3_s1_n));
  jl_rep_full_1 l3_r1 (.A(l3_s1_p), .A_N(l3_s1_n), .Z(l3_s2_p), .Z_N(l3_s2_n));
  jl_rep_full_1 l3_r2 (.A(l3_s2_p), .A_N(l3_s2_n), .Z(out3_p),  .Z_N(out3_n));

  // Lane 4
  jl_rep_full_2 l4_r0 (.A(in4_p),   .A_N(in4_n),   .Z(l4_s1_p), .Z_N(l4_s1_n));
  jl_rep_full_2 l4_r1 (.A(l4_s1_p), .A_N(l4_s1_n), .Z(l4_s2_p), .Z_N(l4_s2_n));
  jl_rep_full_2 l4_r2 (.A(l4_s2_p), .A_N(l4_s2_n), .Z(out4_p),  .Z_N(out4_n));

  // Lanes 5 and 6: a full-swing pair into two low-swing repeaters, whose
  // pairs run on shielded routes
  jl_rep_full_1 l5_r0 (.A(in5_p),   .A_N(in5_n),   .Z(l5_s1_p), .Z_N(l5_s1_n));
  jl_rep_low_1  l5_r1 (.A(l5_s1_p), .A_N(l5_s1_n), .Z(l5_s2_p), .Z_N(l5_s2_n));
  jl_rep_low_1  l5_r2 (.A(l5_s2_p), .A_N(l5_s2_n), .Z(out5_p),  .Z_N(out5_n));

  jl_rep_full_1 l6_r0 (.A(in6_p),   .A_N(in6_n),   .Z(l6_s1_p), .Z_N(l6_s1_n));
  jl_rep_low_1  l6_r1 (.A(l6_s1_p), .A_N(l6_s1_n), .Z(l6_s2_p), .Z_N(l6_s2_n));
  jl_rep_low_1  l6_r2 (.A(l6_s2_p), .A_N(l6_s2_n), .Z(out6_p),  .Z_N(out6_n));
endmodule
