* A MOS instance with three nets
.subckt pins A B VSS
XM1 A B VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends pins
