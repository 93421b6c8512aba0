* CMOS control stand-in with a second reset window after every rising CLK edge

* The golden cmos_control renamed to cmos_control_core must be read first.
.subckt cmos_control D CLK Q QB R RB VDD VSS
XCORE D CLK Q QB R_CORE RB_CORE VDD VSS cmos_control_core

* delay a copy of CLK by 0.3 ns and 1.3 ns on matched lines
BCOPY CLK_COPY VSS V = v(CLK, VSS)
TFIRST CLK_COPY VSS FIRST VSS Z0=50 TD=0.3n
RFIRST FIRST VSS 50
TSECOND CLK_COPY VSS SECOND VSS Z0=50 TD=1.3n
RSECOND SECOND VSS 50

* raise R and RB together between the two delayed rising edges
BEXTRA EXTRA VSS V = min(v(FIRST, VSS), v(VDD, VSS) - v(SECOND, VSS))
BR R VSS V = max(v(R_CORE, VSS), v(EXTRA, VSS))
BRB RB VSS V = max(v(RB_CORE, VSS), v(EXTRA, VSS))
.ends cmos_control
