* An instance that names one net and no model
.subckt nomodel A VSS
XM1 A w=1u l=0.13u
.ends nomodel
