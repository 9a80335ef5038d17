* Gates and stages of the study's cell forms
* Template fingers: NMOS up to 0.5 um, PMOS up to 1.0 um, every finger at least 0.3 um.

* Inverter, NOR2 and NAND2 with one finger count for both columns
.subckt jlsc_inv A Y VDD VSS wn=0.3u wp=0.6u l=0.13u
+ ng={max(ceil(wn/0.5u-1e-3),ceil(wp/1u-1e-3))}
XN Y A VSS VSS sg13_lv_nmos w={wn} l={l} ng={ng}
XP Y A VDD VDD sg13_lv_pmos w={wp} l={l} ng={ng}
.ends jlsc_inv

.subckt jlsc_nor A B Y VDD VSS wn=0.3u wp=1u
+ ng={max(ceil(wn/0.5u-1e-3),ceil(wp/1u-1e-3))}
XNA Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng={ng}
XNB Y B VSS VSS sg13_lv_nmos w={wn} l=0.13u ng={ng}
XPA M A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng={ng}
XPB Y B M VDD sg13_lv_pmos w={wp} l=0.13u ng={ng}
.ends jlsc_nor

.subckt jlsc_nand A B Y VDD VSS wn=0.6u wp=0.6u
+ ng={max(ceil(wn/0.5u-1e-3),ceil(wp/1u-1e-3))}
XNA Y A M VSS sg13_lv_nmos w={wn} l=0.13u ng={ng}
XNB M B VSS VSS sg13_lv_nmos w={wn} l=0.13u ng={ng}
XPA Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng={ng}
XPB Y B VDD VDD sg13_lv_pmos w={wp} l=0.13u ng={ng}
.ends jlsc_nand

* PMOS-input front end, OUT high when INA is above INB
.subckt jlsc_pamp INA INB OUT VDD VSS wp=4u wn=2u wt=2u lt=0.5u
+ ngp={max(1,ceil(wp/1u-1e-3))} ngn={max(1,ceil(wn/0.5u-1e-3))} ngt={max(1,ceil(wt/1u-1e-3))}
XT S VSS VDD VDD sg13_lv_pmos w={wt} l={lt} ng={ngt}
XPA M INA S VDD sg13_lv_pmos w={wp} l=0.13u ng={ngp}
XPB OUT INB S VDD sg13_lv_pmos w={wp} l=0.13u ng={ngp}
XNA M M VSS VSS sg13_lv_nmos w={wn} l=0.13u ng={ngn}
XNB OUT M VSS VSS sg13_lv_nmos w={wn} l=0.13u ng={ngn}
.ends jlsc_pamp

* Single-drop output stage: PMOS switch, NMOS drop with its gate at VDD, NMOS pull-down
.subckt jlsc_stage PG NG OUT VDD VSS wsn=8u wsp=16u wdn=32u
+ ngs={max(ceil(wsn/0.5u-1e-3),ceil(wsp/1u-1e-3))} ngd={max(1,ceil(wdn/0.5u-1e-3))}
XSP U PG VDD VDD sg13_lv_pmos w={wsp} l=0.13u ng={ngs}
XDN OUT VDD U VSS sg13_lv_nmos w={wdn} l=0.13u ng={ngd}
XSN OUT NG VSS VSS sg13_lv_nmos w={wsn} l=0.13u ng={ngs}
.ends jlsc_stage
