* Adiabatic driver stage 1
.subckt stage1 PHI OT OF CT CF DT DF VDD VSS

* charge from the stage before
XNC_T PHI CT OT VSS sg13_lv_nmos w=1u l=0.13u ng=1
XNC_F PHI CF OF VSS sg13_lv_nmos w=1u l=0.13u ng=1

* discharge from the stage after
XND_T PHI DT OT VSS sg13_lv_nmos w=1u l=0.13u ng=1
XND_F PHI DF OF VSS sg13_lv_nmos w=1u l=0.13u ng=1

* clamp, gated by the other rail
XPC_T OT OF PHI VDD sg13_lv_pmos w=1u l=0.13u ng=1
XPC_F OF OT PHI VDD sg13_lv_pmos w=1u l=0.13u ng=1

* holder, gated by the other rail
XNH_T OT OF VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XNH_F OF OT VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

.ends stage1
