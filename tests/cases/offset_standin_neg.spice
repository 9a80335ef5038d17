* offset_standin_neg an ideal front end with an offset of -12.6m V planted in its true input
.subckt jl_rep_low_1 A A_N Z Z_N VBN VDD VSS
* the planted offset in series with A
VOFF A AI -12.6m
* input loads and the termination of the cell
CA AI VSS 10f
CAN A_N VSS 10f
RT A A_N 3.9k
* an ideal amplifier for each line, 0.2 V of swing about 0.55 V
BZ Z VSS V = 0.55 + 0.1 * tanh(200 * (v(AI) - v(A_N)))
BZN Z_N VSS V = 0.55 - 0.1 * tanh(200 * (v(AI) - v(A_N)))
.ends jl_rep_low_1
