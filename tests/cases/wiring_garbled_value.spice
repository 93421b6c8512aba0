* Wiring case with a garbled capacitor value
.subckt cmos_control D CLK Q QB R RB VDD VSS
Cclk CLK VSS 2e-15
Cclkb clkb VSS 6.0e-1x5
.ends cmos_control
