* Driver bit with its load banks
.subckt driver_bit D CLK PHI1 PHI2 PHI3 PHI4 OUT OUTB VDD VSS

* driver, PHI4 passing through
XDRIVER D CLK PHI1 PHI2 PHI3 PHI4 OUT OUTB VDD VSS adiabatic_driver

* one 2 pF bank on each rail
XBANK_T OUT VSS load_bank
XBANK_F OUTB VSS load_bank

.ends driver_bit
