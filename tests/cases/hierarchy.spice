* Buffer of two inverters from leaf.spice
.subckt buffer A Y VDD VSS
XI1 A MID VDD VSS inverter
XI2 MID Y VDD VSS inverter
.ends buffer
