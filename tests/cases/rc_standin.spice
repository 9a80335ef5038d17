* rc_standin ideal switched RC for the characteriser's tests
.subckt rc_standin A A_N Z Z_N VBN VDD VSS
* input loads
CA A VSS 10f
CAN A_N VSS 10f
* inner node capacitance on Z alone, so the two edges differ
CZ Z VSS 20f
* leakage path
RL VDD VSS 1.2G
* switches to Z, closed on the inputs' half-rail crossing
SZU VDD Z VDD A_N standin_switch
SZD Z VSS A_N VSS standin_switch
SNU VDD Z_N VDD A standin_switch
SND Z_N VSS A VSS standin_switch
.model standin_switch sw vt=0.6 vh=0 ron=2k roff=1e12
.ends rc_standin
