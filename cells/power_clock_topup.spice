* Power-clock tank for PHI3 with CLK-timed top-up

.subckt clock_delay_inv A Y VDD VSS
XN Y A VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1
XP Y A VDD VDD sg13_lv_pmos w=1u l=1u ng=1
.ends clock_delay_inv

.subckt clock_nand2 A B Y VDD VSS
XNA Y A MID VSS sg13_lv_nmos w=1.4u l=0.13u ng=1
XNB MID B VSS VSS sg13_lv_nmos w=1.4u l=0.13u ng=1
XPA Y A VDD VDD sg13_lv_pmos w=1.4u l=0.13u ng=1
XPB Y B VDD VDD sg13_lv_pmos w=1.4u l=0.13u ng=1
.ends clock_nand2

.subckt clock_driver_inv A Y VDD VSS
XN Y A VSS VSS sg13_lv_nmos w=6u l=0.13u ng=4
XP Y A VDD VDD sg13_lv_pmos w=12u l=0.13u ng=8
.ends clock_driver_inv

.subckt clock_window PHI CLK VDD VSS

* delay CLK and invert it
XD1 CLK D1 VDD VSS clock_delay_inv
XD2 D1 D2 VDD VSS clock_delay_inv
XD3 D2 D3 VDD VSS clock_delay_inv
XD4 D3 D4 VDD VSS clock_delay_inv
XD5 D4 DLY VDD VSS clock_delay_inv

* pulse after each falling edge for the nMOS switch
XNOR CLK DLY NW VDD VSS cmos_nor2
XNB1 NW NWB VDD VSS cmos_buf_inv
XNB2 NWB NG VDD VSS clock_driver_inv

* pulse after each rising edge for the pMOS switch
XNAND CLK DLY PW VDD VSS clock_nand2
XPB1 PW PWB VDD VSS cmos_buf_inv
XPB2 PWB PG VDD VSS clock_driver_inv

* switches to the rails
XSN PHI NG VSS VSS sg13_lv_nmos w=40u l=0.13u ng=8
XSP PHI PG VDD VDD sg13_lv_pmos w=100u l=0.13u ng=20

.ends clock_window

.subckt power_clock_topup PHI CLK VDD VSS

* Hara active inductor
* Tie the body to PHI as in power_clock_tank, which needs an isolbox in the layout.
XMH VDD G PHI PHI sg13_lv_nmos w=80u l=4u ng=4
XRG VDD G VSS rhigh w=0.5u l=6u

* bias reference
XRREF VDD NB VSS rppd w=0.5u l=40u
XMB NB NB VSS VSS sg13_lv_nmos w=2u l=4u ng=1
XCN NB VSS cap_cmim w=60u l=60u

* tank sink
XRF NB NS VSS rhigh w=0.5u l=20u
XCS NS VSS cap_cmim w=60u l=60u
XMS PHI NS VSS VSS sg13_lv_nmos w=48u l=4u ng=1

* top-up switches timed from CLK
XW PHI CLK VDD VSS clock_window

.ends power_clock_topup
