.subckt cell A Y VSS
X0 Y A VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.2q ps=2u w=0.3u l=0.13u
.ends
