* A device on neither rail
.subckt no_suffix PHI OT OF DT DF VSS
XN_T PHI DT OT VSS sg13_lv_nmos w=8u l=0.13u ng=4
XN_F PHI DF OF VSS sg13_lv_nmos w=8u l=0.13u ng=4
XTIE PHI VSS VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends no_suffix
