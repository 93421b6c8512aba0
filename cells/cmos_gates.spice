* CMOS gates of the driver

.subckt cmos_inv A Y VDD VSS
XN Y A VSS VSS sg13_lv_nmos w=0.7u l=0.13u ng=1
XP Y A VDD VDD sg13_lv_pmos w=1.4u l=0.13u ng=1
.ends cmos_inv

.subckt cmos_buf_inv A Y VDD VSS
XN Y A VSS VSS sg13_lv_nmos w=1.4u l=0.13u ng=2
XP Y A VDD VDD sg13_lv_pmos w=2.8u l=0.13u ng=2
.ends cmos_buf_inv

* The long pMOS sets the delay of the rising output alone, and it limits the
* crowbar current of a slow input.
.subckt cmos_slow_rise_inv A Y VDD VSS
XN Y A VSS VSS sg13_lv_nmos w=0.7u l=0.13u ng=1
XP Y A VDD VDD sg13_lv_pmos w=0.7u l=1.0u ng=1
.ends cmos_slow_rise_inv

.subckt cmos_slow_fall_inv A Y VDD VSS
XN Y A VSS VSS sg13_lv_nmos w=0.7u l=1.0u ng=1
XP Y A VDD VDD sg13_lv_pmos w=1.4u l=0.13u ng=1
.ends cmos_slow_fall_inv

.subckt cmos_nor2 A B Y VDD VSS
XNA Y A VSS VSS sg13_lv_nmos w=0.7u l=0.13u ng=1
XNB Y B VSS VSS sg13_lv_nmos w=0.7u l=0.13u ng=1
XPA MID A VDD VDD sg13_lv_pmos w=1.4u l=0.13u ng=1
XPB Y B MID VDD sg13_lv_pmos w=1.4u l=0.13u ng=1
.ends cmos_nor2

.subckt cmos_tgate A Y EN ENB VDD VSS
XN A EN Y VSS sg13_lv_nmos w=0.7u l=0.13u ng=1
XP A ENB Y VDD sg13_lv_pmos w=0.7u l=0.13u ng=1
.ends cmos_tgate

* S, the slave's node, is brought out so that a copy of Q can be taken without loading Q
.subckt cmos_dff D CLK CLKB Q QB S VDD VSS

* master, open while CLK is low
XMASTER_IN D M CLKB CLK VDD VSS cmos_tgate
XMASTER M MB VDD VSS cmos_inv
XMASTER_BACK MB MF VDD VSS cmos_inv
XMASTER_KEEP MF M CLK CLKB VDD VSS cmos_tgate

* slave, open while CLK is high
XSLAVE_IN MB S CLK CLKB VDD VSS cmos_tgate
XSLAVE S SB VDD VSS cmos_inv
XSLAVE_BACK SB SF VDD VSS cmos_inv
XSLAVE_KEEP SF S CLKB CLK VDD VSS cmos_tgate

* output buffers
XQ S Q VDD VSS cmos_inv
XQB SB QB VDD VSS cmos_inv

.ends cmos_dff
