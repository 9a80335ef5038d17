* jl_rep_low_1 in the cell's own form, for the sizing study's second round
* The devices and fingers of cells/jl_rep_low_1.spice, with each pair of NMOS and PMOS
* columns on one finger count, fingers up to 0.5 um (NMOS) and 1.0 um (PMOS) wide as the
* template draws them, and the kit's rhigh termination at 0.5 um, lt long. The input pairs are
* lan (NMOS) and lap (PMOS) long, 0.13 um as drawn. Widths and lengths in the kit's units; the
* finger count of each column pair is the larger of the two needs. BZ and BZN are the bodies of
* the PMOS drops.
.subckt jl_rep_low_cell_core A A_N Z Z_N VBN VDD VSS BZ BZN lt=6.05u wan=4u wap=8u watn=8u watp=16u
+ wrn=1u wrp=2u wsn=8u wsp=16u wdn=64u wdp=128u lan=0.13u lap=0.13u
+ ngp={max(ceil(wan/0.5u-1e-3),ceil(wap/1u-1e-3))} ngt={max(ceil(watn/0.5u-1e-3),ceil(watp/1u-1e-3))}
+ ngr={max(ceil(wrn/0.5u-1e-3),ceil(wrp/1u-1e-3))} ngs={max(ceil(wsn/0.5u-1e-3),ceil(wsp/1u-1e-3))}
+ ngd={max(ceil(wdn/0.5u-1e-3),ceil(wdp/1u-1e-3))}
XRT A A_N VSS rhigh w=0.5u l={lt} b=0
* amplifier of the true line, OP high when A is above A_N
XTPP SPP BIASP VDD VDD sg13_lv_pmos w={watp} l=0.13u ng={ngt}
XPAP BIASP A SPP VDD sg13_lv_pmos w={wap} l={lap} ng={ngp}
XPBP OP A_N SPP VDD sg13_lv_pmos w={wap} l={lap} ng={ngp}
XNAP BIASP A SNP VSS sg13_lv_nmos w={wan} l={lan} ng={ngp}
XNBP OP A_N SNP VSS sg13_lv_nmos w={wan} l={lan} ng={ngp}
XTNP SNP BIASP VSS VSS sg13_lv_nmos w={watn} l=0.13u ng={ngt}
* amplifier of the complement line, ON high when A_N is above A
XTPN SPN BIASN VDD VDD sg13_lv_pmos w={watp} l=0.13u ng={ngt}
XPAN BIASN A_N SPN VDD sg13_lv_pmos w={wap} l={lap} ng={ngp}
XPBN ON A SPN VDD sg13_lv_pmos w={wap} l={lap} ng={ngp}
XNAN BIASN A_N SNN VSS sg13_lv_nmos w={wan} l={lan} ng={ngp}
XNBN ON A SNN VSS sg13_lv_nmos w={wan} l={lan} ng={ngp}
XTNN SNN BIASN VSS VSS sg13_lv_nmos w={watn} l=0.13u ng={ngt}
* restoring inverters
XRNP RP OP VSS VSS sg13_lv_nmos w={wrn} l=0.13u ng={ngr}
XRPP RP OP VDD VDD sg13_lv_pmos w={wrp} l=0.13u ng={ngr}
XRNN RN ON VSS VSS sg13_lv_nmos w={wrn} l=0.13u ng={ngr}
XRPN RN ON VDD VDD sg13_lv_pmos w={wrp} l=0.13u ng={ngr}
* output stage of Z: switches, NMOS drop with its gate at VDD, PMOS drop with its gate at VSS
XSPP UP RP VDD VDD sg13_lv_pmos w={wsp} l=0.13u ng={ngs}
XDNP Z VDD UP VSS sg13_lv_nmos w={wdn} l=0.13u ng={ngd}
XDPP Z VSS DP BZ sg13_lv_pmos w={wdp} l=0.13u ng={ngd}
XSNP DP RP VSS VSS sg13_lv_nmos w={wsn} l=0.13u ng={ngs}
* output stage of Z_N
XSPN UN RN VDD VDD sg13_lv_pmos w={wsp} l=0.13u ng={ngs}
XDNN Z_N VDD UN VSS sg13_lv_nmos w={wdn} l=0.13u ng={ngd}
XDPN Z_N VSS DN BZN sg13_lv_pmos w={wdp} l=0.13u ng={ngd}
XSNN DN RN VSS VSS sg13_lv_nmos w={wsn} l=0.13u ng={ngs}
.ends jl_rep_low_cell_core


* The cell as drawn: the PMOS drops' bodies on the row's NWell at VDD
.subckt jl_rep_low_cell A A_N Z Z_N VBN VDD VSS lt=6.05u wan=4u wap=8u watn=8u watp=16u
+ wrn=1u wrp=2u wsn=8u wsp=16u wdn=64u wdp=128u lan=0.13u lap=0.13u
XC A A_N Z Z_N VBN VDD VSS VDD VDD jl_rep_low_cell_core lt={lt} wan={wan} wap={wap} watn={watn}
+ watp={watp} wrn={wrn} wrp={wrp} wsn={wsn} wsp={wsp} wdn={wdn} wdp={wdp} lan={lan} lap={lap}
.ends jl_rep_low_cell

* Each PMOS drop in an NWell of its own, tied to its output, so the drop has no body effect.
* The template's rows can't draw it: an NWell on another net needs 1.8 um of PWell to the
* row's NWell (NW.b1), and the row above shares that NWell across the VDD rail.
.subckt jl_rep_low_cell_wells A A_N Z Z_N VBN VDD VSS lt=6.05u wan=4u wap=8u watn=8u watp=16u
+ wrn=1u wrp=2u wsn=8u wsp=16u wdn=64u wdp=128u lan=0.13u lap=0.13u
XC A A_N Z Z_N VBN VDD VSS Z Z_N jl_rep_low_cell_core lt={lt} wan={wan} wap={wap} watn={watn}
+ watp={watp} wrn={wrn} wrp={wrp} wsn={wsn} wsp={wsp} wdn={wdn} wdp={wdp} lan={lan} lap={lap}
.ends jl_rep_low_cell_wells
