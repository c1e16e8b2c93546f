* Both gates are tied low, so Y stays high whatever A does.
.subckt stuck_inverter Y A VDD VSS
X0 Y VSS VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X1 Y VSS VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X2 VSS A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends stuck_inverter
