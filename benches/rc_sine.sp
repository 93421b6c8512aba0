Ideal RC rail charged from a sine phase

.param r=1k
.param c=2p
.param vdd=1.2
.param freq=10e6

.csparam resistance={r}
.csparam capacitance={c}
.csparam supply={vdd}
.csparam period={1/freq}

* drive the phase (vdd/2)(1 - cos(2 pi freq t)), at its minimum at t = 0
vphi phi 0 sin({vdd/2} {vdd/2} {freq} 0 0 -90)

* charge the rail through the switch
rswitch phi rail {r}
crail rail 0 {c}

.tran {1/freq/4000} {3/freq} 0 {1/freq/4000}

.control
run

* take the resistor power over the second period, which starts at a phase minimum
let power = (v(phi)-v(rail))*(v(phi)-v(rail))/resistance
let start = period
let middle = 1.5*period
let stop = 2*period
let in_rise = (time >= start) & (time <= middle)
let in_cycle = (time >= start) & (time <= stop)

* integrate each window
let rise_energy = integ(power*in_rise)
let cycle_energy = integ(power*in_cycle)
let loss_rise_j = rise_energy[length(time)-1]
let loss_cycle_j = cycle_energy[length(time)-1]
let loss_fall_j = loss_cycle_j-loss_rise_j
let cv2_j = capacitance*supply*supply
print loss_rise_j loss_fall_j loss_cycle_j cv2_j
.endc

.end
