* jl_rep_full_1 full-swing differential repeater
.subckt jl_rep_full_1 A A_N Z Z_N VBN VDD VSS
* inverter A_N to Z
XN1 Z A_N VSS VSS sg13_lv_nmos w=4u l=0.13u ng=8
XP1 Z A_N VDD VDD sg13_lv_pmos w=8u l=0.13u ng=8
* inverter A to Z_N
XN2 Z_N A VSS VSS sg13_lv_nmos w=4u l=0.13u ng=8
XP2 Z_N A VDD VDD sg13_lv_pmos w=8u l=0.13u ng=8
.ends jl_rep_full_1
