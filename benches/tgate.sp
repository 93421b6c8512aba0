Transmission-gate pair on-resistance at mid-supply

.param dv=10m

.csparam step={dv}

* place every size, enabled, with A and AB at mid-supply
xw2 mid y_w2 mid yb_w2 vdd 0 vdd 0 tgate_pair_w2
xw4 mid y_w4 mid yb_w4 vdd 0 vdd 0 tgate_pair_w4
xw8 mid y_w8 mid yb_w8 vdd 0 vdd 0 tgate_pair_w8

* feed the supply and the inputs
vvdd vdd 0 {vdd}
vmid mid 0 {vdd/2}

* drive every output from one source through its own ammeter
vout out 0 {vdd/2}
vy_w2 out y_w2 0
vyb_w2 out yb_w2 0
vy_w4 out y_w4 0
vyb_w4 out yb_w4 0
vy_w8 out y_w8 0
vyb_w8 out yb_w8 0

* step the outputs dv either side of mid-supply
.dc vout {vdd/2-dv} {vdd/2+dv} {dv}

.control
run

* take the slope between the two outer points
let ron_w2_ohm = 2*step/(i(vy_w2)[2]-i(vy_w2)[0])
let ronb_w2_ohm = 2*step/(i(vyb_w2)[2]-i(vyb_w2)[0])
let ron_w4_ohm = 2*step/(i(vy_w4)[2]-i(vy_w4)[0])
let ronb_w4_ohm = 2*step/(i(vyb_w4)[2]-i(vyb_w4)[0])
let ron_w8_ohm = 2*step/(i(vy_w8)[2]-i(vy_w8)[0])
let ronb_w8_ohm = 2*step/(i(vyb_w8)[2]-i(vyb_w8)[0])
print ron_w2_ohm ronb_w2_ohm ron_w4_ohm ronb_w4_ohm ron_w8_ohm ronb_w8_ohm
.endc

.end
