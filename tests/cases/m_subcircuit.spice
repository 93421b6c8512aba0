* A subcircuit instance with a multiplier
.subckt unit A B VSS
XM1 A B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends unit
.subckt array A B VSS
XU1 A B VSS unit M=4
.ends array
