* CMOS control stand-in whose R drops while CLK is high

* The golden cmos_control renamed to cmos_control_core must be read first.
.subckt cmos_control D CLK Q QB R RB VDD VSS
XCORE D CLK Q QB R_CORE RB VDD VSS cmos_control_core

* delay a copy of CLK by 10 ns and 12 ns on matched lines
BCOPY CLK_COPY VSS V = v(CLK, VSS)
TFIRST CLK_COPY VSS FIRST VSS Z0=50 TD=10n
RFIRST FIRST VSS 50
TSECOND CLK_COPY VSS SECOND VSS Z0=50 TD=12n
RSECOND SECOND VSS 50

* pull R low between the two delayed rising edges
BR R VSS V = v(R_CORE, VSS)*(1 - min(v(FIRST, VSS), v(VDD, VSS) - v(SECOND, VSS))/v(VDD, VSS))
.ends cmos_control
