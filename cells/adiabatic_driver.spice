* Adiabatic driver, one bit
.subckt adiabatic_driver D CLK PHI1 PHI2 PHI3 PHI4 OUT OUTB VDD VSS

* clock inverters, input flip-flop, discharge register and reset
XCMOS D CLK Q QB R RB VDD VSS cmos_control

* stage 1 on PHI1, charged from the input flip-flop
XS1 PHI1 OT1 OF1 Q QB OT2 OF2 VDD VSS stage1

* stage 2 on PHI2
XS2 PHI2 OT2 OF2 OT1 OF1 OUT OUTB VDD VSS stage2

* stage 3 on PHI3, discharged and reset by the register
XS3 PHI3 OUT OUTB OT2 OF2 R RB VDD VSS stage3

.ends adiabatic_driver
