* jl_rep_share_1 study schematic
* The front end, termination and output stages are those of jl_rep_low_1. Each
* output stage is gated off by EN from the first data edge until a guard delay
* after its delayed data has changed. The share pulses P1 and P2 open one guard
* delay after the edge and close when the delayed data changes, so the stages
* never drive while a share device conducts.
.subckt jls_share_core A A_N Z Z_N P1 P2 VDD VSS rt=20k wan=1u wap=2u watn=2u watp=4u la=0.13u lat=0.13u
+ wrn=1u wrp=2u wsn=4u wsp=8u wdn=8u wdp=16u wgn=1u wgp=2u ldly=0.5u
XT A A_N VSS jls_term rt={rt}
* front end and restoring inverters
XAP A A_N OP VDD VSS jls_amp wn={wan} wp={wap} wtn={watn} wtp={watp} l={la} lt={lat}
XAN A_N A ON VDD VSS jls_amp wn={wan} wp={wap} wtn={watn} wtp={watp} l={la} lt={lat}
XRP OP RP VDD VSS jls_inv wn={wrn} wp={wrp}
XRN ON RN VDD VSS jls_inv wn={wrn} wp={wrp}
* guard, share and guard delays
XGP1 RP RP1 VDD VSS jls_delay
XSP2 RP1 RP2 VDD VSS jls_delay l={ldly}
XGP3 RP2 RP3 VDD VSS jls_delay
XGN1 RN RN1 VDD VSS jls_delay
XSN2 RN1 RN2 VDD VSS jls_delay l={ldly}
XI0 RP RPB VDD VSS jls_inv
XI1 RP1 RP1B VDD VSS jls_inv
XI2 RP2 RP2B VDD VSS jls_inv
XI3 RP3 RP3B VDD VSS jls_inv
XI4 RN2 RN2B VDD VSS jls_inv
* enable, low from the edge until the guard after the delayed data
XE1 RP RP3B E1 VDD VSS jls_nor
XE2 RPB RP3 E2 VDD VSS jls_nor
XEN E1 E2 EN VDD VSS jls_nor
XENB EN ENB VDD VSS jls_inv
* share pulses, one for each sense
XP1 RP1 RP2B P1 VDD VSS jls_nor
XP2 RP1B RP2 P2 VDD VSS jls_nor
* gated output stages
XPGP RP2B EN PGP VDD VSS jls_nand wn={wgn} wp={wgp}
XNGP RP2B ENB NGP VDD VSS jls_nor wn={wgn} wp={wgp}
XPGN RN2B EN PGN VDD VSS jls_nand wn={wgn} wp={wgp}
XNGN RN2B ENB NGN VDD VSS jls_nor wn={wgn} wp={wgp}
XOP PGP NGP Z VDD VSS jls_lvout wsn={wsn} wsp={wsp} wdn={wdn} wdp={wdp}
XON PGN NGN Z_N VDD VSS jls_lvout wsn={wsn} wsp={wsp} wdn={wdn} wdp={wdp}
.ends jls_share_core

* NMOS share devices, one for each pulse
.subckt jl_rep_share_1 A A_N Z Z_N VBN VDD VSS rt=20k wan=1u wap=2u watn=2u watp=4u la=0.13u lat=0.13u
+ wrn=1u wrp=2u wsn=4u wsp=8u wdn=8u wdp=16u wgn=1u wgp=2u ldly=0.5u wsh=4u
XC A A_N Z Z_N P1 P2 VDD VSS jls_share_core rt={rt} wan={wan} wap={wap} watn={watn} watp={watp} la={la}
+ lat={lat} wrn={wrn} wrp={wrp} wsn={wsn} wsp={wsp} wdn={wdn} wdp={wdp} wgn={wgn} wgp={wgp} ldly={ldly}
XS1 Z P1 Z_N VSS sg13_lv_nmos w={wsh} l=0.13u ng={max(1,floor(wsh/2e-6))}
XS2 Z P2 Z_N VSS sg13_lv_nmos w={wsh} l=0.13u ng={max(1,floor(wsh/2e-6))}
.ends jl_rep_share_1

* Transmission-gate share devices, the PMOS twice the NMOS
.subckt jl_rep_share_tg_1 A A_N Z Z_N VBN VDD VSS rt=20k wan=1u wap=2u watn=2u watp=4u la=0.13u lat=0.13u
+ wrn=1u wrp=2u wsn=4u wsp=8u wdn=8u wdp=16u wgn=1u wgp=2u ldly=0.5u wsh=4u
XC A A_N Z Z_N P1 P2 VDD VSS jls_share_core rt={rt} wan={wan} wap={wap} watn={watn} watp={watp} la={la}
+ lat={lat} wrn={wrn} wrp={wrp} wsn={wsn} wsp={wsp} wdn={wdn} wdp={wdp} wgn={wgn} wgp={wgp} ldly={ldly}
XB1 P1 P1B VDD VSS jls_inv
XB2 P2 P2B VDD VSS jls_inv
XS1 Z P1 Z_N VSS sg13_lv_nmos w={wsh} l=0.13u ng={max(1,floor(wsh/2e-6))}
XS2 Z P2 Z_N VSS sg13_lv_nmos w={wsh} l=0.13u ng={max(1,floor(wsh/2e-6))}
XT1 Z P1B Z_N VDD sg13_lv_pmos w={2*wsh} l=0.13u ng={max(1,floor(wsh/1e-6))}
XT2 Z P2B Z_N VDD sg13_lv_pmos w={2*wsh} l=0.13u ng={max(1,floor(wsh/1e-6))}
.ends jl_rep_share_tg_1

* Share devices present with their gates tied off, for the energy of the control alone
.subckt jl_rep_share_cut_1 A A_N Z Z_N VBN VDD VSS rt=20k wan=1u wap=2u watn=2u watp=4u la=0.13u lat=0.13u
+ wrn=1u wrp=2u wsn=4u wsp=8u wdn=8u wdp=16u wgn=1u wgp=2u ldly=0.5u wsh=4u
XC A A_N Z Z_N P1 P2 VDD VSS jls_share_core rt={rt} wan={wan} wap={wap} watn={watn} watp={watp} la={la}
+ lat={lat} wrn={wrn} wrp={wrp} wsn={wsn} wsp={wsp} wdn={wdn} wdp={wdp} wgn={wgn} wgp={wgp} ldly={ldly}
XS1 Z VSS Z_N VSS sg13_lv_nmos w={wsh} l=0.13u ng={max(1,floor(wsh/2e-6))}
XS2 Z VSS Z_N VSS sg13_lv_nmos w={wsh} l=0.13u ng={max(1,floor(wsh/2e-6))}
.ends jl_rep_share_cut_1
