* Adiabatic driver last stage
.subckt stage3 PHI OT OF CT CF DT DF VDD VSS

* charge from stage 2
XNC_T PHI CT OT VSS sg13_lv_nmos w=1u l=0.13u ng=1
XNC_F PHI CF OF VSS sg13_lv_nmos w=1u l=0.13u ng=1

* discharge and per-period reset from the register
XND_T PHI DT OT VSS sg13_lv_nmos w=8u l=0.13u ng=4
XND_F PHI DF OF VSS sg13_lv_nmos w=8u l=0.13u ng=4

* clamp, gated by the other rail
XPC_T OT OF PHI VDD sg13_lv_pmos w=12u l=0.13u ng=6
XPC_F OF OT PHI VDD sg13_lv_pmos w=12u l=0.13u ng=6

.ends stage3
