* grrng_mlatch_x1 as signoff extract writes it, cut down to the devices around a, b and the fine islands

.subckt grrng_mlatch_x1 RESET TRIM[0] TRIM[1] TRIM[2] TRIM[3] TRIM[4] TRIM[5] TRIM[6] TRIM[7] TRIM[8] TRIM[9] Q VDD VSS
X0 release RESET VSS VSS sg13_lv_nmos ad=0.0899p pd=1.2u as=0.0899p ps=1.2u w=0.31u l=0.13u pre_layout=0
X1 a release VDD VDD sg13_lv_pmos ad=0.125p pd=1.5u as=0.25p ps=2.5u w=0.68u l=0.13u pre_layout=0
X2 VDD release a VDD sg13_lv_pmos ad=0.25p pd=2.5u as=0.125p ps=1.5u w=0.68u l=0.13u pre_layout=0
X3 b release VDD VDD sg13_lv_pmos ad=0.125p pd=1.5u as=0.25p ps=2.5u w=0.68u l=0.13u pre_layout=0
X4 VDD release b VDD sg13_lv_pmos ad=0.25p pd=2.5u as=0.125p ps=1.5u w=0.68u l=0.13u pre_layout=0
X5 tail release VDD VDD sg13_lv_pmos ad=0.0986p pd=1.26u as=0.0986p ps=1.26u w=0.34u l=0.13u pre_layout=0
X6 a b tail VSS sg13_lv_nmos ad=0.0625p pd=1u as=0.0899p ps=1.2u w=0.31u l=0.13u pre_layout=0
X7 tail a b VSS sg13_lv_nmos ad=0.0899p pd=1.2u as=0.0625p ps=1u w=0.31u l=0.13u pre_layout=0
X8 fine_a a fine_a VSS sg13_lv_nmos ad=0.5p pd=1.2u as=0.25p ps=1.2u w=0.31u l=0.17u pre_layout=0
X9 fine_b b fine_b VSS sg13_lv_nmos ad=0.5p pd=1.2u as=0.25p ps=1.2u w=0.31u l=0.17u pre_layout=0
X10 Q a VDD VDD sg13_lv_pmos ad=0.0899p pd=1.2u as=0.0899p ps=1.2u w=0.31u l=0.13u pre_layout=0
Cw0 a VSS 1.0e-15
Cw1 a fine_a 1.25e-16
Cw2 VDD b 5.0e-16
Cw3 fine_b VSS 7.5e-16
Cw4 b fine_b 1.25e-16
Cw5 VDD a 2.5e-16
.ends grrng_mlatch_x1
