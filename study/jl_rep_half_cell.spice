* jl_rep_half_1 and jl_bias_1 in the cells' own form, for the sizing study's second round
* Template fingers and the kit's rhigh as in the share cell's form, widths in the kit's units. The
* half cell's NMOS drop has its gate on VBN, and the bias cell sets VBN so that a copy of the drop
* carrying the swing over the termination's resistor holds its source at a quarter of VDD.

.include "jl_cell_blocks.spice"

* Single-drop stage, OUT low while IN is high, its NMOS drop's gate on VBN
.subckt jlh_stage IN OUT VBN VDD VSS wsn=8u wsp=16u wdn=32u
+ ngs={max(ceil(wsn/0.5u-1e-3),ceil(wsp/1u-1e-3))} ngd={max(1,ceil(wdn/0.5u-1e-3))}
XSP U IN VDD VDD sg13_lv_pmos w={wsp} l=0.13u ng={ngs}
XDN OUT VBN U VSS sg13_lv_nmos w={wdn} l=0.13u ng={ngd}
XSN OUT IN VSS VSS sg13_lv_nmos w={wsn} l=0.13u ng={ngs}
.ends jlh_stage

* The half cell: termination, one PMOS-input amplifier, and a stage for each line
.subckt jl_rep_half_cell A A_N Z Z_N VBN VDD VSS lt=6.05u wpa=4u wna=2u wpt=2u lpt=0.5u
+ wrn=1u wrp=2u wdrn=2u wdrp=4u wsn=8u wsp=16u wdn=32u
XRT A A_N VSS rhigh w=0.5u l={lt} b=0
XA A A_N OP VDD VSS jlsc_pamp wp={wpa} wn={wna} wt={wpt} lt={lpt}
XR OP R1 VDD VSS jlsc_inv wn={wrn} wp={wrp}
XD R1 D VDD VSS jlsc_inv wn={wdrn} wp={wdrp}
XB D DB VDD VSS jlsc_inv wn={wdrn} wp={wdrp}
* Z follows A, so its stage takes DB, the complement of D
XOZ DB Z VBN VDD VSS jlh_stage wsn={wsn} wsp={wsp} wdn={wdn}
XON D Z_N VBN VDD VSS jlh_stage wsn={wsn} wsp={wsp} wdn={wdn}
.ends jl_rep_half_cell

* The bias cell: a reference at a quarter of VDD, a PMOS source into a diode-connected copy of the
* drop on the termination's resistor, an amplifier that holds the copy's source at the reference,
* and a MOS capacitor on VBN
.subckt jl_bias_cell VBN VDD VSS lt=6.05u wdn=32u wcs=2u lcs=0.5u lref=24u lreft=8u wpa=4u wna=2u wpt=2u
+ lpt=0.5u wcap=20u lcap=4u
XRA VDD REF VSS rhigh w=0.5u l={lref} b=0
XRB REF VSS VSS rhigh w=0.5u l={lreft} b=0
XCS VBN G VDD VDD sg13_lv_pmos w={wcs} l={lcs} ng={max(1,ceil(wcs/1u-1e-3))}
XDR VBN VBN S VSS sg13_lv_nmos w={wdn} l=0.13u ng={max(1,ceil(wdn/0.5u-1e-3))}
XRR S VSS VSS rhigh w=0.5u l={lt} b=0
* G rises while S is above REF, so the source gives less
XA S REF G VDD VSS jlsc_pamp wp={wpa} wn={wna} wt={wpt} lt={lpt}
XC VSS VBN VSS VSS sg13_lv_nmos w={wcap} l={lcap} ng={max(1,ceil(wcap/0.5u-1e-3))}
.ends jl_bias_cell
