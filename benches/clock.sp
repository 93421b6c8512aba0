Power-clock tank for PHI3, free-running from a kick

.param freq=10e6
.param cload=2.05p
.param kick=10u
.param stop=20u

* step well inside one period, about 1/200 of it
.param step=0.5n

.csparam deck_vdd={vdd}
.csparam deck_stop={stop}
.csparam deck_step={step}

* place the tank and its load
xdut phi3 vdd 0 power_clock_tank
cload phi3 0 {cload}

* feed the supply
vvdd vdd 0 {vdd}

* kick the tank once, 0.1 pC at the default 10 uA
ikick 0 phi3 pwl(0 0 10n {kick} 20n 0)

.tran {step} {stop} 0 {step}

.control
op
let npn_vbe = v(xdut.b) - v(xdut.e)
let npn_vce = v(vdd) - v(xdut.e)
let supply_op_ua = -i(vvdd) * 1e6
print npn_vbe npn_vce supply_op_ua

run
linearize
set wr_singlescale
set wr_vecnames
wrdata clock.txt v(phi3) i(vvdd)

set numdgt=12
print deck_vdd deck_stop deck_step > clock_parameters.txt
.endc

.end
