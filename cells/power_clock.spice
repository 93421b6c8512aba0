* Power clock

* about 10 uA at tt from a rppd reference, mirrored to a pMOS diode for the current sources
.subckt clock_bias NB PB VDD VSS
XRREF VDD NB VSS rppd w=0.5u l=126u
XMB NB NB VSS VSS sg13_lv_nmos w=2u l=4u ng=1
XMN PB NB VSS VSS sg13_lv_nmos w=2u l=4u ng=1
XPB PB PB VDD VDD sg13_lv_pmos w=4u l=4u ng=1
.ends clock_bias

* PHI3 tank, its gate resistor set for 10 MHz at tt with 2.20 pF
.subckt clock_tank3 PHI NB PB VDD VSS

* Hara active inductor: a pMOS in its own n-well with the body on its source PHI, the gate resistor to VSS.
* An nMOS would need an isolated p-well for the same tie, and with its body on VSS it shunts the tank.
XMH VSS G PHI PHI sg13_lv_pmos w=160u l=2u ng=8
XRG G VSS VSS rppd w=0.5u l=71u

* current source into PHI (20 units), its gate filtered so that PHI cannot pull it through the gate-drain
* capacitance
XRFP PB PBF VSS rhigh w=0.5u l=20u
XCFP PBF VDD cap_cmim w=60u l=60u
XMP PHI PBF VDD VDD sg13_lv_pmos w=80u l=4u ng=20

* npn follower on the Colpitts divider, base held near VDD by XRB and coupled to PHI through XCC
XQ1 VDD B E VSS npn13G2
XRB VDD B VSS rhigh w=0.5u l=30u
XCC1 PHI BC cap_cmim w=57u l=57u
XCC2 PHI BC cap_cmim w=57u l=57u
XRS BC B VSS rppd w=0.5u l=4u
XC1A PHI E cap_cmim w=64u l=64u
XC1B PHI E cap_cmim w=64u l=64u
XC2A E VSS cap_cmim w=64u l=64u
XC2B E VSS cap_cmim w=64u l=64u

* emitter sink (10 units), its gate filtered as above
XRFN NB NBF VSS rhigh w=0.5u l=20u
XCFN NBF VSS cap_cmim w=60u l=60u
XME E NBF VSS VSS sg13_lv_nmos w=20u l=4u ng=10

.ends clock_tank3

* PHI1 tank, its gate resistor set for 10 MHz at tt with 122 fF
.subckt clock_tank1 PHI NB PB VDD VSS

* Hara active inductor, as in clock_tank3 at a quarter of its width and current
XMH VSS G PHI PHI sg13_lv_pmos w=40u l=2u ng=2
XRG G VSS VSS rppd w=0.5u l=458u

* current source into PHI (5 units)
XRFP PB PBF VSS rhigh w=0.5u l=20u
XCFP PBF VDD cap_cmim w=40u l=40u
XMP PHI PBF VDD VDD sg13_lv_pmos w=20u l=4u ng=5

* npn follower on the Colpitts divider
XQ1 VDD B E VSS npn13G2
XRB VDD B VSS rhigh w=0.5u l=200u
XCC PHI BC cap_cmim w=40u l=40u
XRS BC B VSS rppd w=0.5u l=4u
XC1 PHI E cap_cmim w=45u l=45u
XC2 E VSS cap_cmim w=45u l=45u

* emitter sink (2 units)
XRFN NB NBF VSS rhigh w=0.5u l=20u
XCFN NBF VSS cap_cmim w=40u l=40u
XME E NBF VSS VSS sg13_lv_nmos w=4u l=4u ng=2

.ends clock_tank1

* PHI2 tank, its gate resistor set for 10 MHz at tt with 146 fF
.subckt clock_tank2 PHI NB PB VDD VSS

* Hara active inductor, as in clock_tank3 at a quarter of its width and current
XMH VSS G PHI PHI sg13_lv_pmos w=40u l=2u ng=2
XRG G VSS VSS rppd w=0.5u l=439u

* current source into PHI (5 units)
XRFP PB PBF VSS rhigh w=0.5u l=20u
XCFP PBF VDD cap_cmim w=40u l=40u
XMP PHI PBF VDD VDD sg13_lv_pmos w=20u l=4u ng=5

* npn follower on the Colpitts divider
XQ1 VDD B E VSS npn13G2
XRB VDD B VSS rhigh w=0.5u l=200u
XCC PHI BC cap_cmim w=40u l=40u
XRS BC B VSS rppd w=0.5u l=4u
XC1 PHI E cap_cmim w=45u l=45u
XC2 E VSS cap_cmim w=45u l=45u

* emitter sink (2 units)
XRFN NB NBF VSS rhigh w=0.5u l=20u
XCFN NBF VSS cap_cmim w=40u l=40u
XME E NBF VSS VSS sg13_lv_nmos w=4u l=4u ng=2

.ends clock_tank2

* PHI4 tank, its gate resistor set for 10 MHz at tt with 52 fF
.subckt clock_tank4 PHI NB PB VDD VSS

* Hara active inductor, as in clock_tank3 at a quarter of its width and current
XMH VSS G PHI PHI sg13_lv_pmos w=40u l=2u ng=2
XRG G VSS VSS rppd w=0.5u l=521u

* current source into PHI (5 units)
XRFP PB PBF VSS rhigh w=0.5u l=20u
XCFP PBF VDD cap_cmim w=40u l=40u
XMP PHI PBF VDD VDD sg13_lv_pmos w=20u l=4u ng=5

* npn follower on the Colpitts divider
XQ1 VDD B E VSS npn13G2
XRB VDD B VSS rhigh w=0.5u l=200u
XCC PHI BC cap_cmim w=40u l=40u
XRS BC B VSS rppd w=0.5u l=4u
XC1 PHI E cap_cmim w=45u l=45u
XC2 E VSS cap_cmim w=45u l=45u

* emitter sink (2 units)
XRFN NB NBF VSS rhigh w=0.5u l=20u
XCFN NBF VSS cap_cmim w=40u l=40u
XME E NBF VSS VSS sg13_lv_nmos w=4u l=4u ng=2

.ends clock_tank4

* slow inverter of the delay line
.subckt lock_delay_inv A Y VDD VSS
XN Y A VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1
XP Y A VDD VDD sg13_lv_pmos w=1u l=1u ng=1
.ends lock_delay_inv

.subckt lock_nand2 A B Y VDD VSS
XNA Y A MID VSS sg13_lv_nmos w=1.4u l=0.13u ng=1
XNB MID B VSS VSS sg13_lv_nmos w=1.4u l=0.13u ng=1
XPA Y A VDD VDD sg13_lv_pmos w=1.4u l=0.13u ng=1
XPB Y B VDD VDD sg13_lv_pmos w=1.4u l=0.13u ng=1
.ends lock_nand2

* driver of the PHI3 switches
.subckt lock_driver_inv A Y VDD VSS
XN Y A VSS VSS sg13_lv_nmos w=6u l=0.13u ng=4
XP Y A VDD VDD sg13_lv_pmos w=12u l=0.13u ng=8
.ends lock_driver_inv

* CLK delayed by about 2 ns and inverted, then a pulse after each falling edge of CLK (NW) and one after
* each rising edge (PW, low while the pulse lasts)
.subckt lock_pulses CLK NW PW VDD VSS
XD1 CLK D1 VDD VSS lock_delay_inv
XD2 D1 D2 VDD VSS lock_delay_inv
XD3 D2 D3 VDD VSS lock_delay_inv
XD4 D3 D4 VDD VSS lock_delay_inv
XD5 D4 DLY VDD VSS lock_delay_inv
XNOR CLK DLY NW VDD VSS cmos_nor2
XNAND CLK DLY PW VDD VSS lock_nand2
.ends lock_pulses

* PHI3 lock: pull PHI to VSS for about 2 ns after each falling edge of CLK and to VDD after each rising edge
.subckt lock_window3 PHI CLK VDD VSS
XP CLK NW PW VDD VSS lock_pulses
XNB1 NW NWB VDD VSS cmos_buf_inv
XNB2 NWB NG VDD VSS lock_driver_inv
XPB1 PW PWB VDD VSS cmos_buf_inv
XPB2 PWB PG VDD VSS lock_driver_inv
XSN PHI NG VSS VSS sg13_lv_nmos w=40u l=0.13u ng=8
XSP PHI PG VDD VDD sg13_lv_pmos w=100u l=0.13u ng=20
.ends lock_window3

* lock of a light phase, the same windows with a quarter of the switch width
.subckt lock_window_light PHI CLK VDD VSS
XP CLK NW PW VDD VSS lock_pulses
XNB1 NW NWB VDD VSS cmos_buf_inv
XNB2 NWB NG VDD VSS cmos_buf_inv
XPB1 PW PWB VDD VSS cmos_buf_inv
XPB2 PWB PG VDD VSS cmos_buf_inv
XSN PHI NG VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2
XSP PHI PG VDD VDD sg13_lv_pmos w=25u l=0.13u ng=5
.ends lock_window_light

* Lock PHI1 and PHI2 to the inverses of CLK and CLKQ, because their minima follow the rising edges. With CLK and
* CLKQ held, the switches stay off and the tanks run free.
.subckt power_clock PHI1 PHI2 PHI3 PHI4 CLK CLKQ VDD VSS
XBIAS NB PB VDD VSS clock_bias
XT1 PHI1 NB PB VDD VSS clock_tank1
XT2 PHI2 NB PB VDD VSS clock_tank2
XT3 PHI3 NB PB VDD VSS clock_tank3
XT4 PHI4 NB PB VDD VSS clock_tank4
XIC CLK CLKB VDD VSS cmos_buf_inv
XIQ CLKQ CLKQB VDD VSS cmos_buf_inv
XW1 PHI1 CLKB VDD VSS lock_window_light
XW2 PHI2 CLKQB VDD VSS lock_window_light
XW3 PHI3 CLK VDD VSS lock_window3
XW4 PHI4 CLKQ VDD VSS lock_window_light
.ends power_clock
