Stage 3 of the adiabatic driver from ideal sources

.param freq=10e6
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

.control
run

* ratio counts the PHI3 source alone, because the gate drives here are ideal stand-ins
let cv2 = load_cap*supply^2
let energy = integ(-v(phi)*i(vphi))
let ratio = 0
let peak_ratio = 2
let zero_mv = -1e3
let measured = 0
let windows = 2*group_length+4

* find where the transient ended, so that no window is measured past it
let sim_end = time[length(time)-1]

* walk the bit periods after the warm-up, PHI3 minimum to minimum
let bit_index = 2
while bit_index < 2*group_length+6
  let start = (bit_index+0.5)*bit_period
  let stop = start+bit_period
  let middle = start+bit_period/2

  * start from failing values, which stay when the window was not simulated
  let bit = -1
  let true_top = supply/2
  let false_top = supply/2
  let energy_start = 0
  let energy_stop = cv2
  let simulated = stop <= sim_end
  if simulated
    meas tran bit find v(rbit) at=$&middle
    meas tran true_top max v(ot) from=$&start to=$&stop
    meas tran false_top max v(of) from=$&start to=$&stop
    let measured = measured+1
  end
  if bit > 0.5
    let carrying = true_top
    let idle = false_top
  else
    let carrying = false_top
    let idle = true_top
  end
  let peak_ratio = min(peak_ratio, carrying/supply)
  let zero_mv = max(zero_mv, 1e3*idle)

  * take the energy of the ones and the alternating bits, past the first two of each group
  let in_ones = bit_index >= 4 & bit_index <= group_length+1
  let in_alternating = bit_index >= 2*group_length+4
  if simulated & (in_ones | in_alternating)
    meas tran energy_start find energy at=$&start
    meas tran energy_stop find energy at=$&stop
    let ratio = max(ratio, (energy_stop-energy_start)/cv2)
  end
  let bit_index = bit_index+1
end

* fail every figure when a window was not simulated
if measured < windows
  echo "stage3: only $&measured of $&windows bit periods were simulated, so every figure is set to fail"
  let ratio = 1
  let peak_ratio = 0.5
  let zero_mv = 1e3*supply/2
else
  echo "stage3: measured $&measured bit periods at $&bit_period s per bit"
end
print ratio peak_ratio zero_mv
.endc

.end
