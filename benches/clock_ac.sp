Power-clock tank for PHI3, small-signal impedance at resonance

.param cload=2.05p

* place the tank and its load
xdut phi3 vdd 0 power_clock_tank
cload phi3 0 {cload}

* feed the supply and a unit AC current into PHI3
vvdd vdd 0 {vdd}
iprobe 0 phi3 dc 0 ac 1

.control
ac dec 2000 3e6 3e7

* find the impedance peak and its real part, negative where the tank grows
let magnitude = abs(v(phi3))
meas ac f_peak max_at magnitude
let resistance = real(v(phi3))
meas ac r_peak find resistance at=f_peak
let peak_mhz = f_peak / 1e6
let re_z_kohm = r_peak / 1e3
print peak_mhz re_z_kohm
.endc

.end
