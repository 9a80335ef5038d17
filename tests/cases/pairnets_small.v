module small (en_in,
    en_out,
    in_n,
    in_p,
    out_n,
    out_p);
 input en_in;
 output en_out;
 input in_n;
 input in_p;
 output out_n;
 output out_p;

 wire mid_n;
 wire mid_p;

 jl_rep_full_1 r0 (.A(in_p),
    .A_N(in_n),
    .VBN(VBN),
    .Z(mid_p),
    .Z_N(mid_n));
 jl_rep_low_1 r1 (.A(mid_p),
    .A_N(mid_n),
    .VBN(VBN),
    .Z(out_p),
    .Z_N(out_n));
 sg13g2_buf_4 b0 (.A(en_in),
    .X(en_out));
endmodule
