* Ports and an instance spread over continuation lines
.subckt continued A Y
+ VDD VSS

XMN Y A VSS VSS
* comment between continuation lines
+ sg13_lv_nmos
+ w=2u l=0.13u
+ ng=2
XMP Y A VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
.ends continued
