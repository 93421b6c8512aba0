* Rail partners of different device models
.subckt model PHI OT OF VDD
XP_T OT OF PHI VDD sg13_lv_pmos w=12u l=0.13u ng=6
XP_F OF OT PHI VDD sg13_lv_nmos w=12u l=0.13u ng=6
.ends model
