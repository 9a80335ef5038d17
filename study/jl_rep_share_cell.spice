* jl_rep_share_1 in the cell's own form, for the sizing study's second round
* Template fingers (NMOS up to 0.5 um, PMOS up to 1.0 um, at least 0.3 um), the kit's rhigh
* termination at 0.5 um wide and lt long, widths in the kit's units. VDDO feeds the output
* stages and the gates that drive them, and VDDC the delay chain and the pulse gates, so the
* link bench measures the control apart from the stages. P1 and P2 are the share pulses.

.include "jl_cell_blocks.spice"

* The cell without its share devices
* D is the data, T1 to T8 and L1 and L2 its delay chain. Each stage is disabled at once when D
* changes and enabled again only when the chain's end agrees with D, and each pulse is high from a
* guard after the edge until the delayed data arrives, so the pulses lie inside the disabled time.
.subckt jl_rep_share_cell_core A A_N Z Z_N VDD VSS VDDO VDDC P1 P2 lt=6.05u wpa=4u wna=2u wpt=2u lpt=0.5u
+ wrn=1u wrp=2u wcn=0.3u wcp=0.6u ldly=0.3u wpn=1.2u wpp=4u wgn=1u wgp=2u wsn=8u wsp=16u wdn=32u
XRT A A_N VSS rhigh w=0.5u l={lt} b=0

* front end and restoring inverter
XA A A_N OP VDD VSS jlsc_pamp wp={wpa} wn={wna} wt={wpt} lt={lpt}
XR OP R1 VDD VSS jlsc_inv wn={wrn} wp={wrp}
XD R1 D VDDC VSS jlsc_inv wn={wcn} wp={wcp}

* delay chain: guard, long-channel delay, guard
XT1 D T1 VDDC VSS jlsc_inv wn={wcn} wp={wcp}
XT2 T1 T2 VDDC VSS jlsc_inv wn={wcn} wp={wcp}
XT3 T2 T3 VDDC VSS jlsc_inv wn={wcn} wp={wcp}
XL1 T3 L1 VDDC VSS jlsc_inv wn={wcn} wp={wcp} l={ldly}
XL2 L1 L2 VDDC VSS jlsc_inv wn={wcn} wp={wcp} l={ldly}
XT4 L2 T4 VDDC VSS jlsc_inv wn={wcn} wp={wcp}
XT5 T4 T5 VDDC VSS jlsc_inv wn={wcn} wp={wcp}
XT6 T5 T6 VDDC VSS jlsc_inv wn={wcn} wp={wcp}
XT7 T6 T7 VDDC VSS jlsc_inv wn={wcn} wp={wcp}
XT8 T7 T8 VDDC VSS jlsc_inv wn={wcn} wp={wcp}

* share pulses: P1 after a rising D, P2 after a falling one
XP1 T1 T4 P1 VDDC VSS jlsc_nor wn={wpn} wp={wpp}
XP2 T2 T5 P2 VDDC VSS jlsc_nor wn={wpn} wp={wpp}

* stage gates: Z from D, Z_N from its complement R1
XNGZ D T8 NGZ VDDO VSS jlsc_nor wn={wgn} wp={wgp}
XPGZ D T8 PGZ VDDO VSS jlsc_nand wn={wgn} wp={wgp}
XNGN R1 T7 NGN VDDO VSS jlsc_nor wn={wgn} wp={wgp}
XPGN R1 T7 PGN VDDO VSS jlsc_nand wn={wgn} wp={wgp}

* output stages
XOZ PGZ NGZ Z VDDO VSS jlsc_stage wsn={wsn} wsp={wsp} wdn={wdn}
XON PGN NGN Z_N VDDO VSS jlsc_stage wsn={wsn} wsp={wsp} wdn={wdn}
.ends jl_rep_share_cell_core

* The share cell: one NMOS share device for each pulse
.subckt jl_rep_share_cell A A_N Z Z_N VBN VDD VSS VDDO VDDC lt=6.05u wpa=4u wna=2u wpt=2u lpt=0.5u
+ wrn=1u wrp=2u wcn=0.3u wcp=0.6u ldly=0.3u wpn=1.2u wpp=4u wgn=1u wgp=2u wsn=8u wsp=16u wdn=32u wsh=16u
XC A A_N Z Z_N VDD VSS VDDO VDDC P1 P2 jl_rep_share_cell_core lt={lt} wpa={wpa} wna={wna} wpt={wpt}
+ lpt={lpt} wrn={wrn} wrp={wrp} wcn={wcn} wcp={wcp} ldly={ldly} wpn={wpn} wpp={wpp} wgn={wgn} wgp={wgp}
+ wsn={wsn} wsp={wsp} wdn={wdn}
XS1 Z P1 Z_N VSS sg13_lv_nmos w={wsh} l=0.13u ng={max(1,ceil(wsh/0.5u-1e-3))}
XS2 Z P2 Z_N VSS sg13_lv_nmos w={wsh} l=0.13u ng={max(1,ceil(wsh/0.5u-1e-3))}
.ends jl_rep_share_cell

* The share gate fault: both share devices kept, their gates on VSS and the pulses unloaded
.subckt jl_rep_share_cell_cut A A_N Z Z_N VBN VDD VSS VDDO VDDC lt=6.05u wpa=4u wna=2u wpt=2u lpt=0.5u
+ wrn=1u wrp=2u wcn=0.3u wcp=0.6u ldly=0.3u wpn=1.2u wpp=4u wgn=1u wgp=2u wsn=8u wsp=16u wdn=32u wsh=16u
XC A A_N Z Z_N VDD VSS VDDO VDDC P1 P2 jl_rep_share_cell_core lt={lt} wpa={wpa} wna={wna} wpt={wpt}
+ lpt={lpt} wrn={wrn} wrp={wrp} wcn={wcn} wcp={wcp} ldly={ldly} wpn={wpn} wpp={wpp} wgn={wgn} wgp={wgp}
+ wsn={wsn} wsp={wsp} wdn={wdn}
XS1 Z VSS Z_N VSS sg13_lv_nmos w={wsh} l=0.13u ng={max(1,ceil(wsh/0.5u-1e-3))}
XS2 Z VSS Z_N VSS sg13_lv_nmos w={wsh} l=0.13u ng={max(1,ceil(wsh/0.5u-1e-3))}
.ends jl_rep_share_cell_cut
