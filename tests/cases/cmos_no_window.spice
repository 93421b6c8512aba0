* CMOS control stand-in whose RB is the complement of R, so that no reset window opens

* The golden cmos_control renamed to cmos_control_core must be read first.
.subckt cmos_control D CLK Q QB R RB VDD VSS
XCORE D CLK Q QB R RB_CORE VDD VSS cmos_control_core
BRB RB VSS V = v(VDD, VSS) - v(R, VSS)
.ends cmos_control
