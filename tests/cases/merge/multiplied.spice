.subckt cell A Y VSS
X0 Y A VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.2p ps=2u w=0.3u l=0.13u m=2
.ends
