Capacitor array capacitance at 10 MHz

.param freq=10e6

* read the drawn values that make primitives writes
.include $ROOT/build/primitives/cap_values.inc

.csparam drawn_2x2_u7={cap_array_2x2_u7_ff}
.csparam drawn_3x3_u7={cap_array_3x3_u7_ff}
.csparam drawn_4x4_u9p03={cap_array_4x4_u9p03_ff}
.csparam drawn_3x1_u7={cap_array_3x1_u7_ff}
.csparam drawn_1x1_u2p4={cap_array_1x1_u2p4_ff}

* Name the frequency drive_freq, because the AC plot's own frequency vector is complex and would make every figure complex
.csparam drive_freq={freq}

* place every size with VSS on ground
x2x2_u7 p_2x2_u7 0 cap_array_2x2_u7
x3x3_u7 p_3x3_u7 0 cap_array_3x3_u7
x4x4_u9p03 p_4x4_u9p03 0 cap_array_4x4_u9p03
x3x1_u7 p_3x1_u7 0 cap_array_3x1_u7
x1x1_u2p4 p_1x1_u2p4 0 cap_array_1x1_u2p4

* drive every top plate with 1 V of AC at mid-supply
v2x2_u7 p_2x2_u7 0 dc {vdd/2} ac 1
v3x3_u7 p_3x3_u7 0 dc {vdd/2} ac 1
v4x4_u9p03 p_4x4_u9p03 0 dc {vdd/2} ac 1
v3x1_u7 p_3x1_u7 0 dc {vdd/2} ac 1
v1x1_u2p4 p_1x1_u2p4 0 dc {vdd/2} ac 1

.ac lin 1 {freq} {freq}

.control
run

* take C from the reactive current that each source delivers
let omega = 2*pi*drive_freq
let cap_2x2_u7_ff = 1e15*imag(-i(v2x2_u7))/omega
let cap_3x3_u7_ff = 1e15*imag(-i(v3x3_u7))/omega
let cap_4x4_u9p03_ff = 1e15*imag(-i(v4x4_u9p03))/omega
let cap_3x1_u7_ff = 1e15*imag(-i(v3x1_u7))/omega
let cap_1x1_u2p4_ff = 1e15*imag(-i(v1x1_u2p4))/omega

* compare with the generator's drawn value at cap_typ
let dev_2x2_u7_pct = 100*(cap_2x2_u7_ff/drawn_2x2_u7-1)
let dev_3x3_u7_pct = 100*(cap_3x3_u7_ff/drawn_3x3_u7-1)
let dev_4x4_u9p03_pct = 100*(cap_4x4_u9p03_ff/drawn_4x4_u9p03-1)
let dev_3x1_u7_pct = 100*(cap_3x1_u7_ff/drawn_3x1_u7-1)
let dev_1x1_u2p4_pct = 100*(cap_1x1_u2p4_ff/drawn_1x1_u2p4-1)
print cap_2x2_u7_ff dev_2x2_u7_pct cap_3x3_u7_ff dev_3x3_u7_pct cap_4x4_u9p03_ff dev_4x4_u9p03_pct
print cap_3x1_u7_ff dev_3x1_u7_pct cap_1x1_u2p4_ff dev_1x1_u2p4_pct
.endc

.end
