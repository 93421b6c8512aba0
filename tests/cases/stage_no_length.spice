* A MOS instance without l=
.subckt stage_no_length PHI OT OF CT CF DT DF VDD VSS
XNC_T PHI CT OT VSS sg13_lv_nmos w=1u ng=1
XNC_F PHI CF OF VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends stage_no_length
