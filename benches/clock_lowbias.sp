Low-bias power-clock tank for PHI3 topped up from CLK

.param freq=10e6
.param period={1/freq}
.param clock_lead=1n
.param edge=50p
.param cload=2.05p
.param hold=0
.param bias=25
.param kick=10u
.param stop=4u
.param step=0.1n

.csparam deck_vdd={vdd}
.csparam deck_freq={freq}
.csparam deck_clock_lead={clock_lead}
.csparam deck_hold={hold}
.csparam deck_stop={stop}
.csparam deck_step={step}
.csparam deck_bias={bias}

* place the tank for the chosen bias in uA, or the switches alone for 0, and its load
.if (bias == 0)
xdut phi3 clk vdd 0 clock_window
.elseif (bias == 25)
xdut phi3 clk vdd 0 power_clock_lowbias25
.elseif (bias == 50)
xdut phi3 clk vdd 0 power_clock_lowbias50
.elseif (bias == 100)
xdut phi3 clk vdd 0 power_clock_lowbias100
.elseif (bias == 200)
xdut phi3 clk vdd 0 power_clock_lowbias200
.endif
cload phi3 0 {cload}

* feed the supply
vvdd vdd 0 {vdd}

* lead the PHI3 minimum with the falling edge of CLK, or hold CLK low to free-run
vclk clk 0 pulse({vdd*(1-hold)} 0 {period/2-clock_lead-edge/2} {edge} {edge} {period/2-edge} {period})

* kick the tank once, 0.1 pC at the default 10 uA
ikick 0 phi3 pwl(0 0 10n {kick} 20n 0)

.tran {step} {stop} 0 {step}

.control
run
linearize
set wr_singlescale
set wr_vecnames
wrdata clock_topup.txt v(phi3) v(clk) i(vvdd) i(vclk)

set numdgt=12
print deck_vdd deck_freq deck_clock_lead deck_hold deck_bias deck_stop deck_step > clock_topup_parameters.txt
.endc

.end
