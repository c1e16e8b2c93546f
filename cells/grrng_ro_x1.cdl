* grrng_ro_x1: enabled five-stage ring oscillator with a two-stage output buffer

.SUBCKT grrng_ro_x1 EN Y VDD VSS
*.PININFO EN:I Y:O VDD:B VSS:B

* enable NAND2, EN at the VSS end of the series pair
MN0 nmid EN VSS VSS sg13_lv_nmos m=1 w=310.00n l=130.00n ng=1
MN1 n1 n5 nmid VSS sg13_lv_nmos m=1 w=310.00n l=130.00n ng=1
MP0 n1 EN VDD VDD sg13_lv_pmos m=1 w=680.00n l=130.00n ng=1
MP1 n1 n5 VDD VDD sg13_lv_pmos m=1 w=680.00n l=130.00n ng=1

* ring inverters, with long gates to slow the ring
MN2 n2 n1 VSS VSS sg13_lv_nmos m=1 w=310.00n l=280.00n ng=1
MP2 n2 n1 VDD VDD sg13_lv_pmos m=1 w=680.00n l=280.00n ng=1
MN3 n3 n2 VSS VSS sg13_lv_nmos m=1 w=310.00n l=280.00n ng=1
MP3 n3 n2 VDD VDD sg13_lv_pmos m=1 w=680.00n l=280.00n ng=1
MN4 n4 n3 VSS VSS sg13_lv_nmos m=1 w=310.00n l=280.00n ng=1
MP4 n4 n3 VDD VDD sg13_lv_pmos m=1 w=680.00n l=280.00n ng=1
MN5 n5 n4 VSS VSS sg13_lv_nmos m=1 w=310.00n l=280.00n ng=1
MP5 n5 n4 VDD VDD sg13_lv_pmos m=1 w=680.00n l=280.00n ng=1

* output stage from the feedback node
MN6 n6 n5 VSS VSS sg13_lv_nmos m=1 w=310.00n l=130.00n ng=1
MP6 n6 n5 VDD VDD sg13_lv_pmos m=1 w=680.00n l=130.00n ng=1
MN7 Y n6 VSS VSS sg13_lv_nmos m=1 w=310.00n l=130.00n ng=1
MN8 Y n6 VSS VSS sg13_lv_nmos m=1 w=310.00n l=130.00n ng=1
MP7 Y n6 VDD VDD sg13_lv_pmos m=1 w=680.00n l=130.00n ng=1
MP8 Y n6 VDD VDD sg13_lv_pmos m=1 w=680.00n l=130.00n ng=1
.ENDS
