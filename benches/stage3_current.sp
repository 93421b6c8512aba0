Stage 3 terminal currents from ideal sources

.param freq=50e6
.param run_length=8
.param cload=2p
.param edge=50p
.param period={1/freq}
.param bits={2*run_length+6}

* The reset window is the pulse generator's at tt (0.3 ns delay, 1 ns wide) with the falling
* edge of CLK placed 1 ns ahead of the PHI3 minimum. A window that closes later releases the idle rail on a rising PHI3.
.param reset_delay=-0.7n
.param reset_width=1n

.csparam supply={vdd}
.csparam bit_period={period}
.csparam group_length={run_length}
.csparam load_cap={cload}

* place the last stage
xdut phi ot of ct cf dt df vdd 0 stage3

* load both rails
cot ot 0 {cload}
cof of 0 {cload}

* feed the supply, PHI3 and the PHI2 of stage 2
vvdd vdd 0 {vdd}
vphi phi 0 sin({vdd/2} {vdd/2} {freq} 0 0 90)
vphi2 phi2 0 sin({vdd/2} {vdd/2} {freq} 0 0 180)

* define the pattern: warm-up 0 1, run_length ones, run_length zeros, then 1 0 1 0
.subckt pattern out params: offset=0 period=100n edge=50p run_length=8
vbit out 0 pwl(0 0
+ {offset+period-edge/2} 0 {offset+period+edge/2} 1
+ {offset+(run_length+2)*period-edge/2} 1 {offset+(run_length+2)*period+edge/2} 0
+ {offset+(2*run_length+2)*period-edge/2} 0 {offset+(2*run_length+2)*period+edge/2} 1
+ {offset+(2*run_length+3)*period-edge/2} 1 {offset+(2*run_length+3)*period+edge/2} 0
+ {offset+(2*run_length+4)*period-edge/2} 0 {offset+(2*run_length+4)*period+edge/2} 1
+ {offset+(2*run_length+5)*period-edge/2} 1 {offset+(2*run_length+5)*period+edge/2} 0)
.ends pattern

* switch the register bit at each PHI3 minimum
xregister rbit pattern offset={period/2} period={period} edge={edge} run_length={run_length}

* switch the stage-2 bit at each PHI2 minimum
xstage2 sbit pattern offset={period/4} period={period} edge={edge} run_length={run_length}

* open the reset window once per period
vreset reset 0 pulse(0 1 {period/2+reset_delay-edge/2} {edge} {edge} {reset_width-edge} {period})

* drive the charge gates with PHI2 for the bit that they carry
bct ct 0 v = v(phi2)*v(sbit)
bcf cf 0 v = v(phi2)*(1-v(sbit))

* drive the discharge gates with R and RB, both high in the reset window
bdt dt 0 v = {vdd}*max(v(rbit), v(reset))
bdf df 0 v = {vdd}*max(1-v(rbit), v(reset))

.tran {period/2000} {(bits+0.6)*period}

* keep the terminal currents of the kit devices
.probe i(cot) i(cof)
.save all
+ @n.xdut.xnc_t.nsg13_lv_nmos[ide] @n.xdut.xnc_f.nsg13_lv_nmos[ide]
+ @n.xdut.xnd_t.nsg13_lv_nmos[ide] @n.xdut.xnd_f.nsg13_lv_nmos[ide]
+ @n.xdut.xpc_t.nsg13_lv_pmos[ide] @n.xdut.xpc_f.nsg13_lv_pmos[ide]
+ @n.xdut.xnd_t.nsg13_lv_nmos[ise] @n.xdut.xnd_t.nsg13_lv_nmos[ibe]

.control
run

* The PSP terminal currents leave out the charge currents of the device capacitances, and take
* their sign from the device's own orientation, which turns with PHI - OT.
let nc_t = @n.xdut.xnc_t.nsg13_lv_nmos[ide]
let nc_f = @n.xdut.xnc_f.nsg13_lv_nmos[ide]
let nd_t = @n.xdut.xnd_t.nsg13_lv_nmos[ide]
let nd_f = @n.xdut.xnd_f.nsg13_lv_nmos[ide]
let pc_t = @n.xdut.xpc_t.nsg13_lv_pmos[ide]
let pc_f = @n.xdut.xpc_f.nsg13_lv_pmos[ide]
let nd_t_source = @n.xdut.xnd_t.nsg13_lv_nmos[ise]
let nd_t_bulk = @n.xdut.xnd_t.nsg13_lv_nmos[ibe]
let rail_ot = i(cot)
let rail_of = i(cof)

* measure whole periods after the warm-up, PHI3 minimum to minimum
let start = 2.5*bit_period
let stop = start+(2*group_length+4)*bit_period
let window = (time ge start) & (time le stop)

* take the peak and the mean of the magnitude
foreach current nc_t nc_f nd_t nd_f pc_t pc_f nd_t_source nd_t_bulk rail_ot rail_of
  let magnitude = abs({$current})*window
  let charge = integ(magnitude)
  let {$current}_peak_ma = 1e3*vecmax(magnitude)
  let {$current}_mean_ma = 1e3*charge[length(charge)-1]/(stop-start)
  print {$current}_peak_ma {$current}_mean_ma
end

* compare the devices' currents into OT with the load's
* The rest charges the device capacitances on OT, the gate of XPC_F among them.
let direction = (v(phi) gt v(ot))-(v(phi) lt v(ot))
let devices = direction*(abs(nc_t)+abs(nd_t)+abs(pc_t))
let rest = integ(abs(rail_ot-devices)*window)
let rail_ot_devices_peak_ma = 1e3*vecmax(abs(devices)*window)
let rail_ot_rest_pct = 100*rest[length(rest)-1]/(1e-3*rail_ot_mean_ma*(stop-start))
print rail_ot_devices_peak_ma rail_ot_rest_pct

* keep the waveforms for plots
wrdata stage3_current.txt v(phi) v(ot) v(of) nd_t pc_t rail_ot
.endc

.end
