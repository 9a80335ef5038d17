* A small cell in the form of the extracted jl_rep_low_1, for the tests of the extracted clones:
* one device of each class, some split into instances of several fingers
.subckt jl_rep_low_1 A A_N Z Z_N VBN VDD VSS
X1 on A snn VSS sg13_lv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=0.13u pre_layout=0 m=3
X2 snn A on VSS sg13_lv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=0.13u pre_layout=0 m=1
X3 on A spn VDD sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0 m=4
X4 snn biasn VSS VSS sg13_lv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=0.13u pre_layout=0 m=2
X5 spn biasn VDD VDD sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0 m=2
X6 rn on VSS VSS sg13_lv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=0.13u pre_layout=0 m=2
X7 rn on VDD VDD sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0 m=2
X8 dn rn VSS VSS sg13_lv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=0.13u pre_layout=0 m=8
X9 un rn VDD VDD sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0 m=8
X10 Z_N VDD un VSS sg13_lv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=0.13u pre_layout=0 m=7
X11 un VDD Z_N VSS sg13_lv_nmos ad=95f pd=0.88u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0 m=1
X12 Z_N VSS dn VDD sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0 m=8
X13 A_N A VSS rhigh l=1.1u w=0.5u b=0
C1 Z_N VSS 1f
.ends jl_rep_low_1
