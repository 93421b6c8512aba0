Stage 3 idle rail between resets at ff and 125 C

.lib cornerMOSlv.lib mos_ff
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.include ../../cells/stage3.spice
.temp 125

.param vdd=1.32
.param mhz=10
.param freq={mhz*1e6}
.param cload=2p
.param edge=50p
.param period={1/freq}
.param reset_delay=-0.7n
.param reset_width=1n

* place one stage that holds a 1 and one that holds a 0
xone phi one_t one_f ct_one cf_one dt_one df_one vdd 0 stage3
xzero phi zero_t zero_f ct_zero cf_zero dt_zero df_zero vdd 0 stage3

* load every rail
cone_t one_t 0 {cload}
cone_f one_f 0 {cload}
czero_t zero_t 0 {cload}
czero_f zero_f 0 {cload}

* feed the supply, PHI3 and the PHI2 of stage 2
vvdd vdd 0 {vdd}
vphi phi 0 sin({vdd/2} {vdd/2} {freq} 0 0 90)
vphi2 phi2 0 sin({vdd/2} {vdd/2} {freq} 0 0 180)

* open the reset window once per period, ahead of the PHI3 minimum as in the stage-3 bench
vreset reset 0 pulse(0 1 {period/2+reset_delay-edge/2} {edge} {edge} {reset_width-edge} {period})

* hold the bits, so the idle rail of each stage sees only the reset
bct_one ct_one 0 v = v(phi2)
bcf_one cf_one 0 v = 0
bdt_one dt_one 0 v = {vdd}
bdf_one df_one 0 v = {vdd}*v(reset)
bct_zero ct_zero 0 v = 0
bcf_zero cf_zero 0 v = v(phi2)
bdt_zero dt_zero 0 v = {vdd}*v(reset)
bdf_zero df_zero 0 v = {vdd}

.control
let periods = 30
let settled = 20

* run 10 MHz, then 1 MHz
set unit = mhz
foreach mhz 10 1
  alterparam mhz = $mhz
  reset
  let period = 1e-6/$mhz
  let step = period/1000
  let stop = periods*period
  tran $&step $&stop

  * take the highest idle rail over the last periods, PHI3 maximum to maximum
  let start = settled*period
  meas tran idle_f max v(one_f) from=$&start to=$&stop
  meas tran idle_t max v(zero_t) from=$&start to=$&stop
  let idle_mv = 1e3*max(idle_f, idle_t)
  echo "idle_mv_$mhz$unit = $&idle_mv"
end
.endc

.end
