* An inverter on device models that the kit does not have.
.subckt unknown_inverter Y A VDD VSS
X0 Y A VSS VSS nokit_nmos w=0.74u l=0.13u
X1 Y A VDD VDD nokit_pmos w=1.12u l=0.13u
.ends unknown_inverter
