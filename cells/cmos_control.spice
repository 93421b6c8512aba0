* CMOS control of the driver

.subckt cmos_control D CLK Q QB R RB VDD VSS

* clock inverters
XCLKB CLK CLKB VDD VSS cmos_inv
XCLKD CLKB CLKD VDD VSS cmos_inv

* input flip-flop
XINPUT D CLKD CLKB Q QB QS VDD VSS cmos_dff

* The register takes the clocks exchanged, so it captures Q on the falling edge of CLK. It takes a copy of Q
* made from the input flip-flop's slave node, so that the long run to the register loads neither Q nor QB.
XCOPY QS QR VDD VSS cmos_inv
XREGISTER QR CLKB CLKD RQ RQB RS VDD VSS cmos_dff

* reset pulse
XDELAY1 CLK LATE1 VDD VSS cmos_slow_rise_inv
XDELAY2 LATE1 LATE2 VDD VSS cmos_slow_fall_inv
XDELAY3 LATE2 LATE VDD VSS cmos_inv
XPULSE CLK LATE PULSE VDD VSS cmos_nor2

* The pulse takes CLK ahead of the clock inverters so that it reaches each merge
* before RQ changes. Two inverters after the merge delay the start of the window.
XMERGE_T RQ PULSE R_MERGE VDD VSS cmos_nor2
XSTART_T1 R_MERGE R_START1 VDD VSS cmos_inv
XSTART_T2 R_START1 R_START2 VDD VSS cmos_inv
XDRIVE_T R_START2 R VDD VSS cmos_buf_inv

* register buffer of RB
XMERGE_F RQB PULSE RB_MERGE VDD VSS cmos_nor2
XSTART_F1 RB_MERGE RB_START1 VDD VSS cmos_inv
XSTART_F2 RB_START1 RB_START2 VDD VSS cmos_inv
XDRIVE_F RB_START2 RB VDD VSS cmos_buf_inv

.ends cmos_control
