* Wiring case with a node of no schematic net
.subckt cmos_control D CLK Q QB R RB VDD VSS
Cclk CLK VSS 2e-15
Cstray a_1200_340# VSS 1f
.ends cmos_control
