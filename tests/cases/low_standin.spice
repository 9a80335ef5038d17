* low_standin ideal switched RC between two inner levels
.subckt low_standin A A_N Z Z_N VBN VDD VSS
* input loads
CA A VSS 10f
CAN A_N VSS 10f
* levels of the swing
VLOW low VSS 0.4
VHIGH high VSS 0.8
* switches to the levels, closed on the inputs' half-rail crossing
SZU high Z VDD A_N standin_switch
SZD Z low A_N VSS standin_switch
SNU high Z_N VDD A standin_switch
SND Z_N low A VSS standin_switch
.model standin_switch sw vt=0.6 vh=0 ron=2k roff=1e12
.ends low_standin
