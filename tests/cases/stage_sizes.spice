* Sizes written in upper case, with a long channel and four fingers
.subckt stage_sizes PHI OT OF CT CF DT DF VDD VSS
XNC_T PHI CT OT VSS sg13_lv_nmos W=4u L=0.5u NG=4
XNC_F PHI CF OF VSS sg13_lv_nmos W=4u L=0.5u NG=4
.ends stage_sizes
