Power clock locked to CLK and CLKQ from its operating point, then running free with both held
* Each phase carries its extracted load from the charge bench at tt.

.param freq=10e6
.param period={1/freq}
.param clock_lead=1n
.param edge=100p
.param release={12.9*period}
.param stop=3.2u
.param step=0.2n
.param maxstep=2n
.param cphi1=122f
.param cphi2=146f
.param cphi3=2.203p
.param cphi4=52f

.csparam deck_vdd={vdd}
.csparam deck_freq={freq}
.csparam deck_clock_lead={clock_lead}
.csparam deck_release={release}
.csparam deck_stop={stop}
.csparam deck_step={step}
.csparam deck_maxstep={maxstep}

xdut phi1 phi2 phi3 phi4 clk clkq vdd 0 power_clock
cphi1 phi1 0 {cphi1}
cphi2 phi2 0 {cphi2}
cphi3 phi3 0 {cphi3}
cphi4 phi4 0 {cphi4}

* feed the supply, which is on from the start, so that the tanks start from their operating point
vvdd vdd 0 {vdd}

* CLK falls 1 ns before the PHI3 minimum at T/2 and rises 1 ns before the PHI1 minimum at T, and CLKQ a
* quarter period later. Both are held low from the release, which falls where both are low already.
vclkp clkp 0 pulse({vdd} 0 {period/2-clock_lead-edge/2} {edge} {edge} {period/2-edge} {period})
vclkqp clkqp 0 pulse({vdd} 0 {3*period/4-clock_lead-edge/2} {edge} {edge} {period/2-edge} {period})
bclk clk 0 v = v(clkp) * (time < release ? 1 : 0)
bclkq clkq 0 v = v(clkqp) * (time < release ? 1 : 0)

* resolve the switch edges by truncation error, so that the largest step can be coarse
.options trtol=1


.control

* print the bias of each npn before the transient
op
let npn1_vbe = v(xdut.xt1.b) - v(xdut.xt1.e)
let npn1_vce = v(vdd) - v(xdut.xt1.e)
let npn2_vbe = v(xdut.xt2.b) - v(xdut.xt2.e)
let npn2_vce = v(vdd) - v(xdut.xt2.e)
let npn3_vbe = v(xdut.xt3.b) - v(xdut.xt3.e)
let npn3_vce = v(vdd) - v(xdut.xt3.e)
let npn4_vbe = v(xdut.xt4.b) - v(xdut.xt4.e)
let npn4_vce = v(vdd) - v(xdut.xt4.e)
print npn1_vbe npn1_vce npn2_vbe npn2_vce npn3_vbe npn3_vce npn4_vbe npn4_vce

tran $&deck_step $&deck_stop 0 $&deck_maxstep
linearize
set wr_singlescale
set wr_vecnames
wrdata power_clock.txt v(phi1) v(phi2) v(phi3) v(phi4) v(clk) v(clkq) i(vvdd)

set numdgt=12
print deck_vdd deck_freq deck_clock_lead deck_release deck_stop deck_step > power_clock_parameters.txt
.endc

.end
