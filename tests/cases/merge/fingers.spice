* three identical fingers of one device, the middle one written with drain and source swapped, a
* fourth that differs only in its drain area, a fifth of another width, and a PMOS
.subckt cell A B Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.2p ps=2u w=0.3u l=0.13u pre_layout=0
X1 VSS A Y VSS sg13_lv_nmos ad=0.2p pd=2u as=0.1p ps=1u w=0.3u l=0.13u pre_layout=0
X2 Y A VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.2p ps=2u w=0.3u l=0.13u pre_layout=0
X3 Y A VSS VSS sg13_lv_nmos ad=0.5p pd=1u as=0.2p ps=2u w=0.3u l=0.13u pre_layout=0
X4 Y A VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.15u l=0.13u pre_layout=0
X5 Y B VDD VDD sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.68u l=0.13u pre_layout=0
Cw0 Y VSS 1.5e-16
.ends
