* A MOS instance with a size that the layout does not draw
.subckt stage_extra_size PHI OT OF CT CF DT DF VDD VSS
XNC_T PHI CT OT VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.1p
XNC_F PHI CF OF VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends stage_extra_size
