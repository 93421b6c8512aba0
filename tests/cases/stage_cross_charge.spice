* Stage 3 with its charge nMOS gated by the other rail, so CT and CF each have terminals in both halves
.subckt stage_cross_charge PHI OT OF CT CF DT DF VDD VSS
XNC_T PHI CF OT VSS sg13_lv_nmos w=1u l=0.13u ng=1
XNC_F PHI CT OF VSS sg13_lv_nmos w=1u l=0.13u ng=1
XND_T PHI DT OT VSS sg13_lv_nmos w=8u l=0.13u ng=4
XND_F PHI DF OF VSS sg13_lv_nmos w=8u l=0.13u ng=4
XPC_T OT OF PHI VDD sg13_lv_pmos w=12u l=0.13u ng=6
XPC_F OF OT PHI VDD sg13_lv_pmos w=12u l=0.13u ng=6
.ends stage_cross_charge
