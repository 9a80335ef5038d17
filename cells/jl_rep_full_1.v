// jl_rep_full_1 full-swing differential repeater
`timescale 1ns / 1ps
`celldefine
module jl_rep_full_1 (A, A_N, Z, Z_N, VBN, VDD, VSS);
  input A;
  input A_N;
  output Z;
  output Z_N;
  inout VBN;
  inout VDD;
  inout VSS;

  not (Z, A_N);
  not (Z_N, A);
endmodule
`endcelldefine
