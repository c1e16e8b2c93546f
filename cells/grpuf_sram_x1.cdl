* grpuf_sram_x1: power-up PUF bit with a three-state read

.SUBCKT grpuf_sram_x1 RE Z VDD VSS
*.PININFO RE:I Z:O VDD:B VSS:B

* storage pair: a is driven from b and read onto Z, b is driven from a; two fingers a device
MN0 a b VSS VSS sg13_lv_nmos m=1 w=310.00n l=130.00n ng=1
MN1 a b VSS VSS sg13_lv_nmos m=1 w=310.00n l=130.00n ng=1
MP0 a b VDD VDD sg13_lv_pmos m=1 w=680.00n l=130.00n ng=1
MP1 a b VDD VDD sg13_lv_pmos m=1 w=680.00n l=130.00n ng=1
MN2 b a VSS VSS sg13_lv_nmos m=1 w=310.00n l=130.00n ng=1
MN3 b a VSS VSS sg13_lv_nmos m=1 w=310.00n l=130.00n ng=1
MP2 b a VDD VDD sg13_lv_pmos m=1 w=680.00n l=130.00n ng=1
MP3 b a VDD VDD sg13_lv_pmos m=1 w=680.00n l=130.00n ng=1

* read enable inverter
MN4 re_b RE VSS VSS sg13_lv_nmos m=1 w=310.00n l=130.00n ng=1
MP4 re_b RE VDD VDD sg13_lv_pmos m=1 w=680.00n l=130.00n ng=1

* Three-state inverter from a to Z, data devices at the rails, two fingers a device. Each
* device is that wide so that Z reaches its rail against the kit bus holder sg13g2_sighold at
* ss, 1.08 V and -40 C.
MN5 read_n a VSS VSS sg13_lv_nmos m=1 w=310.00n l=130.00n ng=1
MN6 read_n a VSS VSS sg13_lv_nmos m=1 w=310.00n l=130.00n ng=1
MN7 Z RE read_n VSS sg13_lv_nmos m=1 w=310.00n l=130.00n ng=1
MN8 Z RE read_n VSS sg13_lv_nmos m=1 w=310.00n l=130.00n ng=1
MP5 read_p a VDD VDD sg13_lv_pmos m=1 w=680.00n l=130.00n ng=1
MP6 read_p a VDD VDD sg13_lv_pmos m=1 w=680.00n l=130.00n ng=1
MP7 Z re_b read_p VDD sg13_lv_pmos m=1 w=680.00n l=130.00n ng=1
MP8 Z re_b read_p VDD sg13_lv_pmos m=1 w=680.00n l=130.00n ng=1

* mirror image of the read side on b, its enable tied to VSS so that it never drives
MN9 dummy_re_b VSS VSS VSS sg13_lv_nmos m=1 w=310.00n l=130.00n ng=1
MP9 dummy_re_b VSS VDD VDD sg13_lv_pmos m=1 w=680.00n l=130.00n ng=1
MN10 dummy_n b VSS VSS sg13_lv_nmos m=1 w=310.00n l=130.00n ng=1
MN11 dummy_n b VSS VSS sg13_lv_nmos m=1 w=310.00n l=130.00n ng=1
MN12 dummy_z VSS dummy_n VSS sg13_lv_nmos m=1 w=310.00n l=130.00n ng=1
MN13 dummy_z VSS dummy_n VSS sg13_lv_nmos m=1 w=310.00n l=130.00n ng=1
MP10 dummy_p b VDD VDD sg13_lv_pmos m=1 w=680.00n l=130.00n ng=1
MP11 dummy_p b VDD VDD sg13_lv_pmos m=1 w=680.00n l=130.00n ng=1
MP12 dummy_z dummy_re_b dummy_p VDD sg13_lv_pmos m=1 w=680.00n l=130.00n ng=1
MP13 dummy_z dummy_re_b dummy_p VDD sg13_lv_pmos m=1 w=680.00n l=130.00n ng=1
.ENDS
