* Adiabatic driver last stage
.subckt stage3 PHI OT OF CT CF DT DF VDD VSS

* charge
XNC_T PHI CT OT VSS sg13_lv_nmos w=4u l=0.13u ng=2
XNC_F PHI CF OF VSS sg13_lv_nmos w=4u l=0.13u ng=2

* discharge and reset
XND_T PHI DT OT VSS sg13_lv_nmos w=4u l=0.13u ng=2
XND_F PHI DF OF VSS sg13_lv_nmos w=4u l=0.13u ng=2

* clamp
XPC_T OT OF PHI VDD sg13_lv_pmos w=4u l=0.13u ng=2
XPC_F OF OT PHI VDD sg13_lv_pmos w=4u l=0.13u ng=2

.ends stage3
