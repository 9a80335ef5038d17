* pin_standin a resistive stand-in of jl_rep_low_1 for the offset link's pin search
.subckt jl_rep_low_1 A A_N Z Z_N VBN VDD VSS
* the input termination
RT A A_N 3.9k
* each output at its level through 2 kohm, Z high and Z_N low
VHIGH high VSS 0.8
VLOW low VSS 0.4
RZ high Z 2k
RZN low Z_N 2k
.ends jl_rep_low_1
