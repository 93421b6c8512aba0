* Wiring case with a resistor between two nets
.subckt cmos_control D CLK Q QB R RB VDD VSS
Cclk CLK VSS 2e-15
R0 CLK__1 clkb 20.0
.ends cmos_control
