* CMOS control stand-in with wider windows in the periods where Q is high

* The golden cmos_control renamed to cmos_control_core must be read first. Where Q is high, the reset window
* is held open until 1.5 ns after the falling CLK edge and a second window 0.8 ns wide opens 5 ns after that
* edge. Where Q is low, the second window is 0.3 ns wide and the reset window is the core's.
.subckt cmos_control D CLK Q QB R RB VDD VSS
XCORE D CLK Q QB R_CORE RB_CORE VDD VSS cmos_control_core

* delay an inverted copy of CLK on matched lines
BCOPY CLK_COPY VSS V = v(VDD, VSS) - v(CLK, VSS)
TLATE03 CLK_COPY VSS LATE03 VSS Z0=50 TD=0.3n
RLATE03 LATE03 VSS 50
TLATE15 CLK_COPY VSS LATE15 VSS Z0=50 TD=1.5n
RLATE15 LATE15 VSS 50
TLATE50 CLK_COPY VSS LATE50 VSS Z0=50 TD=5.0n
RLATE50 LATE50 VSS 50
TLATE53 CLK_COPY VSS LATE53 VSS Z0=50 TD=5.3n
RLATE53 LATE53 VSS 50
TLATE58 CLK_COPY VSS LATE58 VSS Z0=50 TD=5.8n
RLATE58 LATE58 VSS 50

* choose the wide windows by Q, which holds its bit from the rising edge on
BWIDE WIDE VSS V = v(Q, VSS) > v(VDD, VSS)/2

* hold the reset window from 0.3 ns to 1.5 ns after the falling edge
BLONG LONG VSS V = v(WIDE, VSS)*min(v(LATE03, VSS), v(VDD, VSS) - v(LATE15, VSS))

* open the second window 5 ns after the falling edge
BEXTRA EXTRA VSS V = min(v(LATE50, VSS), v(VDD, VSS) - (v(WIDE, VSS) > 0.5 ? v(LATE58, VSS) : v(LATE53, VSS)))

* raise R and RB together in both windows
BR R VSS V = max(v(R_CORE, VSS), max(v(EXTRA, VSS), v(LONG, VSS)))
BRB RB VSS V = max(v(RB_CORE, VSS), max(v(EXTRA, VSS), v(LONG, VSS)))
.ends cmos_control
