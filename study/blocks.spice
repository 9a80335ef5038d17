* jibeline study blocks
* Building blocks of the sizing study's schematics, with the kit's device names.
* Finger counts keep each finger near 2 um.

* Self-biased complementary amplifier, OUT high when INA is above INB
.subckt jls_amp INA INB OUT VDD VSS wn=1u wp=2u wtn=2u wtp=4u l=0.13u lt=0.13u
XTP SP BIAS VDD VDD sg13_lv_pmos w={wtp} l={lt} ng={max(1,floor(wtp/2e-6))}
XPA BIAS INA SP VDD sg13_lv_pmos w={wp} l={l} ng={max(1,floor(wp/2e-6))}
XNA BIAS INA SN VSS sg13_lv_nmos w={wn} l={l} ng={max(1,floor(wn/2e-6))}
XPB OUT INB SP VDD sg13_lv_pmos w={wp} l={l} ng={max(1,floor(wp/2e-6))}
XNB OUT INB SN VSS sg13_lv_nmos w={wn} l={l} ng={max(1,floor(wn/2e-6))}
XTN SN BIAS VSS VSS sg13_lv_nmos w={wtn} l={lt} ng={max(1,floor(wtn/2e-6))}
.ends jls_amp

* Static inverter
.subckt jls_inv A Y VDD VSS wn=0.5u wp=1u l=0.13u
XN Y A VSS VSS sg13_lv_nmos w={wn} l={l} ng={max(1,floor(wn/2e-6))}
XP Y A VDD VDD sg13_lv_pmos w={wp} l={l} ng={max(1,floor(wp/2e-6))}
.ends jls_inv

* Two-input NOR
.subckt jls_nor A B Y VDD VSS wn=0.5u wp=2u
XNA Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1
XNB Y B VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1
XPA M A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng={max(1,floor(wp/2e-6))}
XPB Y B M VDD sg13_lv_pmos w={wp} l=0.13u ng={max(1,floor(wp/2e-6))}
.ends jls_nor

* Low-voltage output stage, drops between the switches and the output
* PG drives the pull-up switch and NG the pull-down switch; tie both for an inverter.
.subckt jls_lvout PG NG OUT VDD VSS wsn=4u wsp=8u wdn=8u wdp=16u
XSP U PG VDD VDD sg13_lv_pmos w={wsp} l=0.13u ng={max(1,floor(wsp/2e-6))}
XDN OUT VDD U VSS sg13_lv_nmos w={wdn} l=0.13u ng={max(1,floor(wdn/2e-6))}
XDP OUT VSS D VDD sg13_lv_pmos w={wdp} l=0.13u ng={max(1,floor(wdp/2e-6))}
XSN D NG VSS VSS sg13_lv_nmos w={wsn} l=0.13u ng={max(1,floor(wsn/2e-6))}
.ends jls_lvout

* Single-drop output stage, NMOS drop on the pull-up only
.subckt jls_hvout PG NG OUT VDD VSS wsn=4u wsp=8u wdn=8u
XSP U PG VDD VDD sg13_lv_pmos w={wsp} l=0.13u ng={max(1,floor(wsp/2e-6))}
XDN OUT VDD U VSS sg13_lv_nmos w={wdn} l=0.13u ng={max(1,floor(wdn/2e-6))}
XSN OUT NG VSS VSS sg13_lv_nmos w={wsn} l=0.13u ng={max(1,floor(wsn/2e-6))}
.ends jls_hvout

* Line-to-line termination
* An ideal resistor with the temperature coefficients of the kit's rhigh, because
* the rhigh model's internal nodes stopped the operating point of the share cell.
.subckt jls_term A B VSS rt=20k
RT A B {rt} tc1=-2.3e-3 tc2=2.1e-6
.ends jls_term

* Delay chain of four inverters
.subckt jls_delay A Y VDD VSS l=0.13u wn=0.3u wp=0.6u
X1 A M1 VDD VSS jls_inv wn={wn} wp={wp} l={l}
X2 M1 M2 VDD VSS jls_inv wn={wn} wp={wp} l={l}
X3 M2 M3 VDD VSS jls_inv wn={wn} wp={wp} l={l}
X4 M3 Y VDD VSS jls_inv wn={wn} wp={wp} l={l}
.ends jls_delay

* Two-input NAND
.subckt jls_nand A B Y VDD VSS wn=1u wp=1u
XNA Y A M VSS sg13_lv_nmos w={wn} l=0.13u ng={max(1,floor(wn/2e-6))}
XNB M B VSS VSS sg13_lv_nmos w={wn} l=0.13u ng={max(1,floor(wn/2e-6))}
XPA Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng={max(1,floor(wp/2e-6))}
XPB Y B VDD VDD sg13_lv_pmos w={wp} l=0.13u ng={max(1,floor(wp/2e-6))}
.ends jls_nand

* PMOS-input amplifier with a mirror load, OUT high when INA is above INB
* The tail's gate sits at VSS, so its current follows the corner.
.subckt jls_pamp INA INB OUT VDD VSS wp=4u wn=2u wt=2u lt=0.5u
XT S VSS VDD VDD sg13_lv_pmos w={wt} l={lt} ng={max(1,floor(wt/2e-6))}
XPA M INA S VDD sg13_lv_pmos w={wp} l=0.13u ng={max(1,floor(wp/2e-6))}
XPB OUT INB S VDD sg13_lv_pmos w={wp} l=0.13u ng={max(1,floor(wp/2e-6))}
XNA M M VSS VSS sg13_lv_nmos w={wn} l=0.13u ng={max(1,floor(wn/2e-6))}
XNB OUT M VSS VSS sg13_lv_nmos w={wn} l=0.13u ng={max(1,floor(wn/2e-6))}
.ends jls_pamp
