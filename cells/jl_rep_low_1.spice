* jl_rep_low_1 low-swing differential repeater
.subckt jl_rep_low_1 A A_N Z Z_N VBN VDD VSS
* termination
XRT A A_N VSS rhigh w=0.5u l=1.1u b=0
* amplifier of the true line, OP high when A is above A_N
XTPP SPP BIASP VDD VDD sg13_lv_pmos w=12u l=0.13u ng=12
XPAP BIASP A SPP VDD sg13_lv_pmos w=6u l=0.13u ng=6
XPBP OP A_N SPP VDD sg13_lv_pmos w=6u l=0.13u ng=6
XNAP BIASP A SNP VSS sg13_lv_nmos w=3u l=0.13u ng=6
XNBP OP A_N SNP VSS sg13_lv_nmos w=3u l=0.13u ng=6
XTNP SNP BIASP VSS VSS sg13_lv_nmos w=6u l=0.13u ng=12
* amplifier of the complement line, ON high when A_N is above A
XTPN SPN BIASN VDD VDD sg13_lv_pmos w=12u l=0.13u ng=12
XPAN BIASN A_N SPN VDD sg13_lv_pmos w=6u l=0.13u ng=6
XPBN ON A SPN VDD sg13_lv_pmos w=6u l=0.13u ng=6
XNAN BIASN A_N SNN VSS sg13_lv_nmos w=3u l=0.13u ng=6
XNBN ON A SNN VSS sg13_lv_nmos w=3u l=0.13u ng=6
XTNN SNN BIASN VSS VSS sg13_lv_nmos w=6u l=0.13u ng=12
* restoring inverters
XRNP RP OP VSS VSS sg13_lv_nmos w=1u l=0.13u ng=2
XRPP RP OP VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2
XRNN RN ON VSS VSS sg13_lv_nmos w=1u l=0.13u ng=2
XRPN RN ON VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2
* output stage of Z: switches, NMOS drop with its gate at VDD, PMOS drop with its gate at VSS
XSPP UP RP VDD VDD sg13_lv_pmos w=8u l=0.13u ng=8
XDNP Z VDD UP VSS sg13_lv_nmos w=74u l=0.13u ng=148
XDPP Z VSS DP VDD sg13_lv_pmos w=148u l=0.13u ng=148
XSNP DP RP VSS VSS sg13_lv_nmos w=4u l=0.13u ng=8
* output stage of Z_N
XSPN UN RN VDD VDD sg13_lv_pmos w=8u l=0.13u ng=8
XDNN Z_N VDD UN VSS sg13_lv_nmos w=74u l=0.13u ng=148
XDPN Z_N VSS DN VDD sg13_lv_pmos w=148u l=0.13u ng=148
XSNN DN RN VSS VSS sg13_lv_nmos w=4u l=0.13u ng=8
.ends jl_rep_low_1
