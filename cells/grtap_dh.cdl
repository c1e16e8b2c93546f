* grtap_dh: double-height tap, no devices

.SUBCKT grtap_dh VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
