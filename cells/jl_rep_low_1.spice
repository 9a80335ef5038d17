* jl_rep_low_1 low-swing differential repeater
.subckt jl_rep_low_1 A A_N Z Z_N VBN VDD VSS
* termination
XRT A A_N VSS rhigh w=0.5u l=6.05u b=0
* amplifier of the true line, OP high when A is above A_N
XTPP SPP BIASP VDD VDD sg13_lv_pmos w=16u l=0.13u ng=16
XPAP BIASP A SPP VDD sg13_lv_pmos w=8u l=0.13u ng=8
XPBP OP A_N SPP VDD sg13_lv_pmos w=8u l=0.13u ng=8
XNAP BIASP A SNP VSS sg13_lv_nmos w=4u l=0.13u ng=8
XNBP OP A_N SNP VSS sg13_lv_nmos w=4u l=0.13u ng=8
XTNP SNP BIASP VSS VSS sg13_lv_nmos w=8u l=0.13u ng=16
* amplifier of the complement line, ON high when A_N is above A
XTPN SPN BIASN VDD VDD sg13_lv_pmos w=16u l=0.13u ng=16
XPAN BIASN A_N SPN VDD sg13_lv_pmos w=8u l=0.13u ng=8
XPBN ON A SPN VDD sg13_lv_pmos w=8u l=0.13u ng=8
XNAN BIASN A_N SNN VSS sg13_lv_nmos w=4u l=0.13u ng=8
XNBN ON A SNN VSS sg13_lv_nmos w=4u l=0.13u ng=8
XTNN SNN BIASN VSS VSS sg13_lv_nmos w=8u l=0.13u ng=16
* restoring inverters
XRNP RP OP VSS VSS sg13_lv_nmos w=1u l=0.13u ng=2
XRPP RP OP VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2
XRNN RN ON VSS VSS sg13_lv_nmos w=1u l=0.13u ng=2
XRPN RN ON VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2
* output stage of Z: switches, NMOS drop with its gate at VDD, PMOS drop with its gate at VSS
XSPP UP RP VDD VDD sg13_lv_pmos w=16u l=0.13u ng=16
XDNP Z VDD UP VSS sg13_lv_nmos w=64u l=0.13u ng=128
XDPP Z VSS DP VDD sg13_lv_pmos w=128u l=0.13u ng=128
XSNP DP RP VSS VSS sg13_lv_nmos w=8u l=0.13u ng=16
* output stage of Z_N
XSPN UN RN VDD VDD sg13_lv_pmos w=16u l=0.13u ng=16
XDNN Z_N VDD UN VSS sg13_lv_nmos w=64u l=0.13u ng=128
XDPN Z_N VSS DN VDD sg13_lv_pmos w=128u l=0.13u ng=128
XSNN DN RN VSS VSS sg13_lv_nmos w=8u l=0.13u ng=16
.ends jl_rep_low_1
