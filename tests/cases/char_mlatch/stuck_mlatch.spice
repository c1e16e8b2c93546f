* stuck_mlatch: unit_mlatch with Q read from b, so Q is low from power-up and never falls
.subckt stuck_mlatch R T[0] T[1] Q VDD VSS
XM1 release R VSS VSS sg13_lv_nmos w=0.31u l=0.13u
XM2 release R VDD VDD sg13_lv_pmos w=0.68u l=0.13u
XM3 tail release VSS VSS sg13_lv_nmos w=0.62u l=0.13u
XM4 a b tail VSS sg13_lv_nmos w=0.62u l=0.13u
XM5 b a tail VSS sg13_lv_nmos w=0.62u l=0.13u
XM6 a b VDD VDD sg13_lv_pmos w=0.68u l=0.13u
XM7 b a VDD VDD sg13_lv_pmos w=0.68u l=0.13u
XM8 a release VDD VDD sg13_lv_pmos w=0.68u l=0.13u
XM9 b release VDD VDD sg13_lv_pmos w=0.68u l=0.13u
XM10 Q b VSS VSS sg13_lv_nmos w=0.31u l=0.13u
XM11 Q b VDD VDD sg13_lv_pmos w=0.31u l=0.13u
XM12 trim_0 T[0] VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XM13 trim_0 T[0] VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XM14 trim_1 T[1] VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XM15 trim_1 T[1] VDD VDD sg13_lv_pmos w=0.3u l=0.13u
.ends
