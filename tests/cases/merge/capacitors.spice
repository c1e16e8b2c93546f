* three identical MOS capacitors on one net, which must stay three devices, beside two
* identical parallel fingers of a transistor, which merge
.subckt cell A T Y VDD VSS
X0 VSS T VSS VSS sg13_lv_nmos ad=55.5f pd=0.74u as=0 ps=0 w=0.15u l=0.13u pre_layout=0
X1 VSS T VSS VSS sg13_lv_nmos ad=55.5f pd=0.74u as=0 ps=0 w=0.15u l=0.13u pre_layout=0
X2 VSS T VSS VSS sg13_lv_nmos ad=55.5f pd=0.74u as=0 ps=0 w=0.15u l=0.13u pre_layout=0
X3 Y A VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.2p ps=2u w=0.3u l=0.13u pre_layout=0
X4 Y A VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.2p ps=2u w=0.3u l=0.13u pre_layout=0
.ends
