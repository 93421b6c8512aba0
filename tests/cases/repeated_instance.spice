* Two instances with one name
.subckt repeated A B VSS
XM1 A B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XM1 B A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends repeated
