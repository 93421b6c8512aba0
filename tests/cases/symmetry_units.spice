* Equal sizes written in different units and case
.subckt units PHI OT OF DT DF VSS
XN_T PHI DT OT VSS sg13_lv_nmos w=8u l=0.13u ng=4
XN_F PHI DF OF VSS sg13_lv_nmos W=8e-6 L=130n NG=4
.ends units
