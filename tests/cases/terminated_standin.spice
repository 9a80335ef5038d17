* terminated_standin ideal switched RC behind a resistive input termination
.subckt terminated_standin A A_N Z Z_N VBN VDD VSS
* termination and input loads
RT A A_N 20k
CA A VSS 10f
CAN A_N VSS 10f
* levels of the swing, centred below half of VDD
VLOW low VSS 0.35
VHIGH high VSS 0.75
* switches, closed when the pair crosses
SZU high Z A A_N standin_switch
SZD Z low A_N A standin_switch
SNU high Z_N A_N A standin_switch
SND Z_N low A A_N standin_switch
.model standin_switch sw vt=0 vh=0 ron=2k roff=1e12
.ends terminated_standin
