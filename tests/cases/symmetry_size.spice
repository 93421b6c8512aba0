* Rails with unequal widths, each rail bigger once
.subckt true_bigger PHI OT OF DT DF VSS
XN_T PHI DT OT VSS sg13_lv_nmos w=8u l=0.13u ng=4
XN_F PHI DF OF VSS sg13_lv_nmos w=4u l=0.13u ng=4
.ends true_bigger

.subckt false_bigger PHI OT OF DT DF VSS
XN_T PHI DT OT VSS sg13_lv_nmos w=4u l=0.13u ng=4
XN_F PHI DF OF VSS sg13_lv_nmos w=8u l=0.13u ng=4
.ends false_bigger
