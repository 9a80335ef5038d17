module jl_lanes (in0_n,
    in0_p,
    in1_n,
    in1_p,
    in2_n,
    in2_p,
    in3_n,
    in3_p,
    in4_n,
    in4_p,
    in5_n,
    in5_p,
    in6_n,
    in6_p,
    out0_n,
    out0_p,
    out1_n,
    out1_p,
    out2_n,
    out2_p,
    out3_n,
    out3_p,
    out4_n,
    out4_p,
    out5_n,
    out5_p,
    out6_n,
    out6_p);
 input in0_n;
 input in0_p;
 input in1_n;
 input in1_p;
 input in2_n;
 input in2_p;
 input in3_n;
 input in3_p;
 input in4_n;
 input in4_p;
 input in5_n;
 input in5_p;
 input in6_n;
 input in6_p;
 output out0_n;
 output out0_p;
 output out1_n;
 output out1_p;
 output out2_n;
 output out2_p;
 output out3_n;
 output out3_p;
 output out4_n;
 output out4_p;
 output out5_n;
 output out5_p;
 output out6_n;
 output out6_p;

 wire l0_s1_n;
 wire l0_s1_p;
 wire l0_s2_n;
 wire l0_s2_p;
 wire l1_s1_n;
 wire l1_s1_p;
 wire l1_s2_n;
 wire l1_s2_p;
 wire l2_s1_n;
 wire l2_s1_p;
 wire l2_s2_n;
 wire l2_s2_p;
 wire l3_s1_n;
 wire l3_s1_p;
 wire l3_s2_n;
 wire l3_s2_p;
 wire l4_s1_n;
 wire l4_s1_p;
 wire l4_s2_n;
 wire l4_s2_p;
 wire l5_s1_n;
 wire l5_s1_p;
 wire l5_s2_n;
 wire l5_s2_p;
 wire l6_s1_n;
 wire l6_s1_p;
 wire l6_s2_n;
 wire l6_s2_p;

 jl_rep_full_1 l0_r0 (.A(in0_p),
    .A_N(in0_n),
    .VBN(VBN),
    .Z(l0_s1_p),
    .Z_N(l0_s1_n));
 jl_rep_full_1 l0_r1 (.A(l0_s1_p),
    .A_N(l0_s1_n),
    .VBN(VBN),
    .Z(l0_s2_p),
    .Z_N(l0_s2_n));
 jl_rep_full_1 l0_r2 (.A(l0_s2_p),
    .A_N(l0_s2_n),
    .VBN(VBN),
    .Z(out0_p),
    .Z_N(out0_n));
 jl_rep_full_1 l1_r0 (.A(in1_p),
    .A_N(in1_n),
    .VBN(VBN),
    .Z(l1_s1_p),
    .Z_N(l1_s1_n));
 jl_rep_full_1 l1_r1 (.A(l1_s1_p),
    .A_N(l1_s1_n),
    .VBN(VBN),
    .Z(l1_s2_p),
    .Z_N(l1_s2_n));
 jl_rep_full_1 l1_r2 (.A(l1_s2_p),
    .A_N(l1_s2_n),
    .VBN(VBN),
    .Z(out1_p),
    .Z_N(out1_n));
 jl_rep_full_1 l2_r0 (.A(in2_p),
    .A_N(in2_n),
    .VBN(VBN),
    .Z(l2_s1_p),
    .Z_N(l2_s1_n));
 jl_rep_full_1 l2_r1 (.A(l2_s1_p),
    .A_N(l2_s1_n),
    .VBN(VBN),
    .Z(l2_s2_p),
    .Z_N(l2_s2_n));
 jl_rep_full_1 l2_r2 (.A(l2_s2_p),
    .A_N(l2_s2_n),
    .VBN(VBN),
    .Z(out2_p),
    .Z_N(out2_n));
 jl_rep_full_1 l3_r0 (.A(in3_p),
    .A_N(in3_n),
    .VBN(VBN),
    .Z(l3_s1_p),
    .Z_N(l3_s1_n));
 jl_rep_full_1 l3_r1 (.A(l3_s1_p),
    .A_N(l3_s1_n),
    .VBN(VBN),
    .Z(l3_s2_p),
    .Z_N(l3_s2_n));
 jl_rep_full_1 l3_r2 (.A(l3_s2_p),
    .A_N(l3_s2_n),
    .VBN(VBN),
    .Z(out3_p),
    .Z_N(out3_n));
 jl_rep_full_2 l4_r0 (.A(in4_p),
    .A_N(in4_n),
    .VBN(VBN),
    .Z(l4_s1_p),
    .Z_N(l4_s1_n));
 jl_rep_full_2 l4_r1 (.A(l4_s1_p),
    .A_N(l4_s1_n),
    .VBN(VBN),
    .Z(l4_s2_p),
    .Z_N(l4_s2_n));
 jl_rep_full_2 l4_r2 (.A(l4_s2_p),
    .A_N(l4_s2_n),
    .VBN(VBN),
    .Z(out4_p),
    .Z_N(out4_n));
 jl_rep_full_1 l5_r0 (.A(in5_p),
    .A_N(in5_n),
    .VBN(VBN),
    .Z(l5_s1_p),
    .Z_N(l5_s1_n));
 jl_rep_low_1 l5_r1 (.A(l5_s1_p),
    .A_N(l5_s1_n),
    .VBN(VBN),
    .Z(l5_s2_p),
    .Z_N(l5_s2_n));
 jl_rep_low_1 l5_r2 (.A(l5_s2_p),
    .A_N(l5_s2_n),
    .VBN(VBN),
    .Z(out5_p),
    .Z_N(out5_n));
 jl_rep_full_1 l6_r0 (.A(in6_p),
    .A_N(in6_n),
    .VBN(VBN),
    .Z(l6_s1_p),
    .Z_N(l6_s1_n));
 jl_rep_low_1 l6_r1 (.A(l6_s1_p),
    .A_N(l6_s1_n),
    .VBN(VBN),
    .Z(l6_s2_p),
    .Z_N(l6_s2_n));
 jl_rep_low_1 l6_r2 (.A(l6_s2_p),
    .A_N(l6_s2_n),
    .VBN(VBN),
    .Z(out6_p),
    .Z_N(out6_n));
endmodule
