* jl_rep_full_2 full-swing differential repeater
.subckt jl_rep_full_2 A A_N Z Z_N VBN VDD VSS
* inverter A_N to Z
XN1 Z A_N VSS VSS sg13_lv_nmos w=8u l=0.13u ng=16
XP1 Z A_N VDD VDD sg13_lv_pmos w=16u l=0.13u ng=16
* inverter A to Z_N
XN2 Z_N A VSS VSS sg13_lv_nmos w=8u l=0.13u ng=16
XP2 Z_N A VDD VDD sg13_lv_pmos w=16u l=0.13u ng=16
.ends jl_rep_full_2
