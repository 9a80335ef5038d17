* supplies_standin ideal full-swing switches from VDDO, with a standing load on each extra supply
.subckt supplies_standin A A_N Z Z_N VBN VDD VSS VDDO VDDC
* input loads
CA A VSS 10f
CAN A_N VSS 10f
* standing loads, 12 uW on VDDO and 24 uW on VDDC at 1.2 V
RO VDDO VSS 120k
RC VDDC VSS 60k
* switches to VDDO and VSS, closed on the inputs' half-rail crossing
SZU VDDO Z A VSS standin_switch
SZD Z VSS A_N VSS standin_switch
SNU VDDO Z_N A_N VSS standin_switch
SND Z_N VSS A VSS standin_switch
.model standin_switch sw vt=0.6 vh=0 ron=200 roff=1e12
.ends supplies_standin

* a bias stand-in, a divider of 50 uA at 1.2 V from its own supply to VBN
.subckt bias_standin VBN VDD VSS
RU VDD VBN 12k
RD VBN VSS 12k
.ends bias_standin
