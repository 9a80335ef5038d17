* offset_standin_twice an ideal front end whose output changes sign three times over the bench's
* sweep, at -50 mV, 0 and +50 mV of input difference, so it has no one offset
.subckt jl_rep_low_1 A A_N Z Z_N VBN VDD VSS
CA A VSS 10f
CAN A_N VSS 10f
RT A A_N 3.9k
BZ Z VSS V = 0.55 + 0.1 * tanh(1e5 * (v(A) - v(A_N)) * ((v(A) - v(A_N)) ** 2 - 0.0025))
BZN Z_N VSS V = 0.55 - 0.1 * tanh(1e5 * (v(A) - v(A_N)) * ((v(A) - v(A_N)) ** 2 - 0.0025))
.ends jl_rep_low_1
