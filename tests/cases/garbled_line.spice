* A resistor line where only X instances are read
.subckt garbled A B VSS
XM1 A B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
R1 A B 1k
.ends garbled
