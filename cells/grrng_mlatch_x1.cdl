* grrng_mlatch_x1: metastable-latch entropy bit with a ten-bit offset trim

.SUBCKT grrng_mlatch_x1 RESET TRIM[0] TRIM[1] TRIM[2] TRIM[3] TRIM[4] TRIM[5] TRIM[6] TRIM[7] TRIM[8] TRIM[9] Q VDD VSS
*.PININFO RESET:I TRIM[0]:I TRIM[1]:I TRIM[2]:I TRIM[3]:I TRIM[4]:I TRIM[5]:I TRIM[6]:I TRIM[7]:I TRIM[8]:I TRIM[9]:I Q:O VDD:B VSS:B

* release: low while RESET is high, so the precharge devices hold a and b at VDD and the footer is off
MN0 release RESET VSS VSS sg13_lv_nmos w=310.00n l=130.00n m=2
MP0 release RESET VDD VDD sg13_lv_pmos w=680.00n l=130.00n m=2

* footer, pair and precharge
MN1 tail release VSS VSS sg13_lv_nmos w=310.00n l=130.00n m=8
MN2 a b tail VSS sg13_lv_nmos w=310.00n l=130.00n m=4
MN3 b a tail VSS sg13_lv_nmos w=310.00n l=130.00n m=4
MP1 a b VDD VDD sg13_lv_pmos w=680.00n l=130.00n m=2
MP2 b a VDD VDD sg13_lv_pmos w=680.00n l=130.00n m=2
MP3 a release VDD VDD sg13_lv_pmos w=680.00n l=130.00n m=2
MP4 b release VDD VDD sg13_lv_pmos w=680.00n l=130.00n m=2
* tail precharge, so that every release starts from the same state
MP32 tail release VDD VDD sg13_lv_pmos w=340.00n l=130.00n m=2

* Q is a inverted, low while the nodes are precharged; b carries the same inverter unused
MN4 Q a VSS VSS sg13_lv_nmos w=310.00n l=130.00n m=1
MP5 Q a VDD VDD sg13_lv_pmos w=310.00n l=130.00n m=1
MN5 dummy_q b VSS VSS sg13_lv_nmos w=310.00n l=130.00n m=1
MP6 dummy_q b VDD VDD sg13_lv_pmos w=310.00n l=130.00n m=1

* coarse trim on a: TRIM[5+k] low joins 2^k load units to a through their switches, whose gates
* are driven from the buffers below
MP7 a trim_c0 coarse_a0 VDD sg13_lv_pmos w=150.00n l=130.00n m=1
MP8 a trim_c1 coarse_a1 VDD sg13_lv_pmos w=150.00n l=130.00n m=2
MP9 a trim_c2 coarse_a2 VDD sg13_lv_pmos w=150.00n l=130.00n m=4
MP10 a trim_c3 coarse_a3 VDD sg13_lv_pmos w=150.00n l=130.00n m=8
MP11 a trim_c4 coarse_a4 VDD sg13_lv_pmos w=150.00n l=130.00n m=16
MN6 VSS coarse_a0 VSS VSS sg13_lv_nmos w=150.00n l=130.00n m=1
MN7 VSS coarse_a1 VSS VSS sg13_lv_nmos w=150.00n l=130.00n m=2
MN8 VSS coarse_a2 VSS VSS sg13_lv_nmos w=150.00n l=130.00n m=4
MN9 VSS coarse_a3 VSS VSS sg13_lv_nmos w=150.00n l=130.00n m=8
MN10 VSS coarse_a4 VSS VSS sg13_lv_nmos w=150.00n l=130.00n m=16

* coarse mirror on b, held at the middle code: all but the largest unit joined
MP12 b VSS coarse_b0 VDD sg13_lv_pmos w=150.00n l=130.00n m=1
MP13 b VSS coarse_b1 VDD sg13_lv_pmos w=150.00n l=130.00n m=2
MP14 b VSS coarse_b2 VDD sg13_lv_pmos w=150.00n l=130.00n m=4
MP15 b VSS coarse_b3 VDD sg13_lv_pmos w=150.00n l=130.00n m=8
MP16 b VDD coarse_b4 VDD sg13_lv_pmos w=150.00n l=130.00n m=16
MN11 VSS coarse_b0 VSS VSS sg13_lv_nmos w=150.00n l=130.00n m=1
MN12 VSS coarse_b1 VSS VSS sg13_lv_nmos w=150.00n l=130.00n m=2
MN13 VSS coarse_b2 VSS VSS sg13_lv_nmos w=150.00n l=130.00n m=4
MN14 VSS coarse_b3 VSS VSS sg13_lv_nmos w=150.00n l=130.00n m=8
MN15 VSS coarse_b4 VSS VSS sg13_lv_nmos w=150.00n l=130.00n m=16

* fine trim on a: a coupling capacitor to fine_a, which is held at VSS while RESET is high and
* then carries the units that TRIM[k] low joins, 2^k of them
MN16 fine_a a fine_a VSS sg13_lv_nmos w=310.00n l=170.00n m=3
MN17 fine_a RESET VSS VSS sg13_lv_nmos w=150.00n l=130.00n m=1
MN18 fine_a trim_n0 fine_a0 VSS sg13_lv_nmos w=150.00n l=130.00n m=1
MN19 fine_a trim_n1 fine_a1 VSS sg13_lv_nmos w=150.00n l=130.00n m=2
MN20 fine_a trim_n2 fine_a2 VSS sg13_lv_nmos w=150.00n l=130.00n m=4
MN21 fine_a trim_n3 fine_a3 VSS sg13_lv_nmos w=150.00n l=130.00n m=8
MN22 fine_a trim_n4 fine_a4 VSS sg13_lv_nmos w=150.00n l=130.00n m=16
MP17 VDD fine_a0 VDD VDD sg13_lv_pmos w=150.00n l=130.00n m=1
MP18 VDD fine_a1 VDD VDD sg13_lv_pmos w=150.00n l=130.00n m=2
MP19 VDD fine_a2 VDD VDD sg13_lv_pmos w=150.00n l=130.00n m=4
MP20 VDD fine_a3 VDD VDD sg13_lv_pmos w=150.00n l=130.00n m=8
MP21 VDD fine_a4 VDD VDD sg13_lv_pmos w=150.00n l=130.00n m=16

* fine mirror on b, all units joined as at the middle code
MN23 fine_b b fine_b VSS sg13_lv_nmos w=310.00n l=170.00n m=3
MN24 fine_b RESET VSS VSS sg13_lv_nmos w=150.00n l=130.00n m=1
MN25 fine_b VDD fine_b0 VSS sg13_lv_nmos w=150.00n l=130.00n m=1
MN26 fine_b VDD fine_b1 VSS sg13_lv_nmos w=150.00n l=130.00n m=2
MN27 fine_b VDD fine_b2 VSS sg13_lv_nmos w=150.00n l=130.00n m=4
MN28 fine_b VDD fine_b3 VSS sg13_lv_nmos w=150.00n l=130.00n m=8
MN29 fine_b VDD fine_b4 VSS sg13_lv_nmos w=150.00n l=130.00n m=16
MP22 VDD fine_b0 VDD VDD sg13_lv_pmos w=150.00n l=130.00n m=1
MP23 VDD fine_b1 VDD VDD sg13_lv_pmos w=150.00n l=130.00n m=2
MP24 VDD fine_b2 VDD VDD sg13_lv_pmos w=150.00n l=130.00n m=4
MP25 VDD fine_b3 VDD VDD sg13_lv_pmos w=150.00n l=130.00n m=8
MP26 VDD fine_b4 VDD VDD sg13_lv_pmos w=150.00n l=130.00n m=16

* fine bit inverters, each as wide in all as its switches, in fingers of up to 0.30 (NMOS) and
* 0.60 (PMOS)
MN30 trim_n0 TRIM[0] VSS VSS sg13_lv_nmos w=150.00n l=130.00n m=1
MP27 trim_n0 TRIM[0] VDD VDD sg13_lv_pmos w=150.00n l=130.00n m=1
MN31 trim_n1 TRIM[1] VSS VSS sg13_lv_nmos w=300.00n l=130.00n m=1
MP28 trim_n1 TRIM[1] VDD VDD sg13_lv_pmos w=300.00n l=130.00n m=1
MN32 trim_n2 TRIM[2] VSS VSS sg13_lv_nmos w=300.00n l=130.00n m=2
MP29 trim_n2 TRIM[2] VDD VDD sg13_lv_pmos w=600.00n l=130.00n m=1
MN33 trim_n3 TRIM[3] VSS VSS sg13_lv_nmos w=300.00n l=130.00n m=4
MP30 trim_n3 TRIM[3] VDD VDD sg13_lv_pmos w=600.00n l=130.00n m=2
MN34 trim_n4 TRIM[4] VSS VSS sg13_lv_nmos w=300.00n l=130.00n m=8
MP31 trim_n4 TRIM[4] VDD VDD sg13_lv_pmos w=600.00n l=130.00n m=4

* coarse bit buffers, the second stage as wide in all as its switches, in the same fingers
MN35 trim_c_n0 TRIM[5] VSS VSS sg13_lv_nmos w=150.00n l=130.00n m=1
MP33 trim_c_n0 TRIM[5] VDD VDD sg13_lv_pmos w=150.00n l=130.00n m=1
MN36 trim_c0 trim_c_n0 VSS VSS sg13_lv_nmos w=150.00n l=130.00n m=1
MP34 trim_c0 trim_c_n0 VDD VDD sg13_lv_pmos w=150.00n l=130.00n m=1
MN37 trim_c_n1 TRIM[6] VSS VSS sg13_lv_nmos w=150.00n l=130.00n m=1
MP35 trim_c_n1 TRIM[6] VDD VDD sg13_lv_pmos w=150.00n l=130.00n m=1
MN38 trim_c1 trim_c_n1 VSS VSS sg13_lv_nmos w=300.00n l=130.00n m=1
MP36 trim_c1 trim_c_n1 VDD VDD sg13_lv_pmos w=300.00n l=130.00n m=1
MN39 trim_c_n2 TRIM[7] VSS VSS sg13_lv_nmos w=150.00n l=130.00n m=1
MP37 trim_c_n2 TRIM[7] VDD VDD sg13_lv_pmos w=150.00n l=130.00n m=1
MN40 trim_c2 trim_c_n2 VSS VSS sg13_lv_nmos w=300.00n l=130.00n m=2
MP38 trim_c2 trim_c_n2 VDD VDD sg13_lv_pmos w=600.00n l=130.00n m=1
MN41 trim_c_n3 TRIM[8] VSS VSS sg13_lv_nmos w=150.00n l=130.00n m=1
MP39 trim_c_n3 TRIM[8] VDD VDD sg13_lv_pmos w=150.00n l=130.00n m=1
MN42 trim_c3 trim_c_n3 VSS VSS sg13_lv_nmos w=300.00n l=130.00n m=4
MP40 trim_c3 trim_c_n3 VDD VDD sg13_lv_pmos w=600.00n l=130.00n m=2
MN43 trim_c_n4 TRIM[9] VSS VSS sg13_lv_nmos w=150.00n l=130.00n m=1
MP41 trim_c_n4 TRIM[9] VDD VDD sg13_lv_pmos w=150.00n l=130.00n m=1
MN44 trim_c4 trim_c_n4 VSS VSS sg13_lv_nmos w=300.00n l=130.00n m=8
MP42 trim_c4 trim_c_n4 VDD VDD sg13_lv_pmos w=600.00n l=130.00n m=4
.ENDS
