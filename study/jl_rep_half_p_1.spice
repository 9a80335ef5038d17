* jl_rep_half_p_1 study schematic
.subckt jl_rep_half_p_1 A A_N Z Z_N VBN VDD VSS rt=20k wpn=2u wpp=4u wpt=2u lpt=0.5u
+ wrn=1u wrp=2u wsn=4u wsp=8u wdn=8u
XT A A_N VSS jls_term rt={rt}
* PMOS-input front end, one amplifier per line
XAP A A_N OP VDD VSS jls_pamp wn={wpn} wp={wpp} wt={wpt} lt={lpt}
XAN A_N A ON VDD VSS jls_pamp wn={wpn} wp={wpp} wt={wpt} lt={lpt}
* restoring inverters
XRP OP RP VDD VSS jls_inv wn={wrn} wp={wrp}
XRN ON RN VDD VSS jls_inv wn={wrn} wp={wrp}
* single-drop output stages
XOP RP RP Z VDD VSS jls_hvout wsn={wsn} wsp={wsp} wdn={wdn}
XON RN RN Z_N VDD VSS jls_hvout wsn={wsn} wsp={wsp} wdn={wdn}
.ends jl_rep_half_p_1
