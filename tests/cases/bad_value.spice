* A width whose suffix is doubled
.subckt badvalue A B VSS
XM1 A B VSS VSS sg13_lv_nmos w=1uu l=0.13u ng=1
.ends badvalue
