* A dot-command that the reader does not know
.subckt command A B VSS
.param width=1u
XM1 A B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends
