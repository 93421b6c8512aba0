* Wiring case with an element that the reader does not take
.subckt cmos_control D CLK Q QB R RB VDD VSS
Cclk CLK VSS 2e-15
L1 CLK clkb 1n
.ends cmos_control
