Energy per driven bit and logic-0 level of the driver bit on its own power clock

.param freq=10e6
* run_length is 3 in CI, one counted bit of ones and four alternating bits
.param run_length=3
.param clock_lead=1n
.param phase_offset=0
.param edge=100p
.param period={1/freq}
.param bits={2*run_length+8}

* hand the parameters to benches/driver_post.py
.csparam deck_freq={freq}
.csparam deck_vdd={vdd}
.csparam deck_run_length={run_length}
.csparam deck_clock_lead={clock_lead}
.csparam deck_phase_offset={phase_offset}

* place the driver bit on the power clock, which starts locked from its operating point at t = 0
xdut d clk phi1 phi2 phi3 phi4 out outb vdd 0 driver_bit
xclock phi1 phi2 phi3 phi4 clk clkq vdd 0 power_clock

* feed the supply, the only source of energy
vvdd vdd 0 {vdd}

* lead the PHI1 minimum with the rising edge of CLK and the PHI3 minimum with the falling edge, as in the energy
* bench, and PHI2 and PHI4 with CLKQ a quarter period later
vclk clk 0 pulse({vdd} 0 {period/2-clock_lead-edge/2} {edge} {edge} {period/2-edge} {period})
vclkq clkq 0 pulse({vdd} 0 {3*period/4-clock_lead-edge/2} {edge} {edge} {period/2-edge} {period})

* apply the pattern: warm-up 0 1, run_length ones, run_length zeros, 6 alternating bits
vd d 0 pwl(0 0
+ {1.25*period-clock_lead-edge/2} 0 {1.25*period-clock_lead+edge/2} {vdd}
+ {(run_length+2.25)*period-clock_lead-edge/2} {vdd} {(run_length+2.25)*period-clock_lead+edge/2} 0
+ {(2*run_length+2.25)*period-clock_lead-edge/2} 0 {(2*run_length+2.25)*period-clock_lead+edge/2} {vdd}
+ {(2*run_length+3.25)*period-clock_lead-edge/2} {vdd} {(2*run_length+3.25)*period-clock_lead+edge/2} 0
+ {(2*run_length+4.25)*period-clock_lead-edge/2} 0 {(2*run_length+4.25)*period-clock_lead+edge/2} {vdd}
+ {(2*run_length+5.25)*period-clock_lead-edge/2} {vdd} {(2*run_length+5.25)*period-clock_lead+edge/2} 0
+ {(2*run_length+6.25)*period-clock_lead-edge/2} 0 {(2*run_length+6.25)*period-clock_lead+edge/2} {vdd}
+ {(2*run_length+7.25)*period-clock_lead-edge/2} {vdd} {(2*run_length+7.25)*period-clock_lead+edge/2} 0)

* resolve the CMOS and switch edges by truncation error, so that the largest step can be coarse
* At tt on the extracted cells, period/50 against period/100 moved energy_pj by 0.01% and zero_mv by 4 mV (0.6%)
* and took 81 s against 104 s.
.options trtol=1

* stop 0.1 period past the energy window of the last bit
.tran {period/500} {(bits+1.85)*period} 0 {period/50}

.control
run

* integrate the supply's energy on the simulator's own steps
let energy_vdd = integ(-v(vdd)*i(vvdd))

* resample on the step of .tran, period/500
linearize
set wr_singlescale
set wr_vecnames
wrdata system.txt v(d) v(clk) v(clkq) v(phi1) v(phi2) v(phi3) v(phi4) v(out) v(outb) energy_vdd

* write the parameters to a file, so that the log holds no figure of the deck
set numdgt=12
print deck_freq deck_vdd deck_run_length deck_clock_lead deck_phase_offset > system_parameters.txt
.endc

.end
