* offset_standin_wide an ideal front end with an offset of 150m V planted in its true input, beyond
* the bench's sweep of -100 mV to +100 mV, so its output never changes sign
.subckt jl_rep_low_1 A A_N Z Z_N VBN VDD VSS
VOFF A AI 150m
CA AI VSS 10f
CAN A_N VSS 10f
RT A A_N 3.9k
BZ Z VSS V = 0.55 + 0.1 * tanh(200 * (v(AI) - v(A_N)))
BZN Z_N VSS V = 0.55 - 0.1 * tanh(200 * (v(AI) - v(A_N)))
.ends jl_rep_low_1
