* unit_inv and unit_nand2: port orders for the netlist reader

.subckt unit_inv A Y VDD VSS
XM1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XM2 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends

.SUBCKT unit_nand2 A B
+ Y VDD VSS
XM1 Y A net1 VSS sg13_lv_nmos w=0.74u l=0.13u
XM2 net1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XM3 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XM4 Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
