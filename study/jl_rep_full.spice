* jl_rep_full study schematic
* The full-swing baseline at any drive, two crossed inverters as in jl_rep_full_1.
.subckt jl_rep_full A A_N Z Z_N VBN VDD VSS wn=4u wp=8u
XN1 Z A_N VSS VSS sg13_lv_nmos w={wn} l=0.13u ng={max(1,floor(wn/0.5e-6))}
XP1 Z A_N VDD VDD sg13_lv_pmos w={wp} l=0.13u ng={max(1,floor(wp/1e-6))}
XN2 Z_N A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng={max(1,floor(wn/0.5e-6))}
XP2 Z_N A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng={max(1,floor(wp/1e-6))}
.ends jl_rep_full
