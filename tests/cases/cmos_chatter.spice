* CMOS control stand-in whose R and RB open many windows together in every period

* Behavioural alone, for the bench's default 10 MHz, with the windows placed between its rising CLK edges
* at T/4. Q stays low and QB high.
.subckt cmos_control D CLK Q QB R RB VDD VSS count=21
BQ Q VSS V = 0
BQB QB VSS V = v(VDD, VSS)
BR R VSS V = v(VDD, VSS)*(1 + tanh(40*(sin(2*pi*count*(time*1e7 - 0.25)) - 0.5)))/2
BRB RB VSS V = v(R, VSS)
.ends cmos_control
