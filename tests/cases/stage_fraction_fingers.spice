* A MOS instance with a finger count that is no whole number
.subckt stage_fraction_fingers PHI OT OF CT CF DT DF VDD VSS
XNC_T PHI CT OT VSS sg13_lv_nmos w=2u l=0.13u ng=1.5
XNC_F PHI CF OF VSS sg13_lv_nmos w=2u l=0.13u ng=2
.ends stage_fraction_fingers
