* A MOS model that the kit does not hold
.subckt unknown A B VSS
XM1 A B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XM2 B A VSS VSS sg13_hv_nmosx w=1u l=0.45u ng=1
.ends unknown
