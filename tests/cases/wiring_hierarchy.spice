* Wiring case that is not flat
.subckt cmos_inv A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.7u l=0.13u
.ends cmos_inv
.subckt cmos_control D CLK Q QB R RB VDD VSS
XCLKB CLK clkb VDD VSS cmos_inv
.ends cmos_control
