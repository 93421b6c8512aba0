* Devices without their complement, one on each rail
.subckt unpaired_true PHI OT OF DT DF VSS
XN_T PHI DT OT VSS sg13_lv_nmos w=8u l=0.13u ng=4
XN_F PHI DF OF VSS sg13_lv_nmos w=8u l=0.13u ng=4
XK_T OT OF VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends unpaired_true

.subckt unpaired_false PHI OT OF DT DF VSS
XN_T PHI DT OT VSS sg13_lv_nmos w=8u l=0.13u ng=4
XN_F PHI DF OF VSS sg13_lv_nmos w=8u l=0.13u ng=4
XK_F OF OT VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends unpaired_false
