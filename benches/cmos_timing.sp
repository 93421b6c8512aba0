CMOS control timing from an ideal clock

.param freq=10e6
.param edge=50p
.param period={1/freq}
.param rload=23.5f
.param qload=2f

.csparam supply={vdd}
.csparam bit_period={period}

* place the control
xdut d clk q qb r rb vdd 0 cmos_control

* load the discharge gates of stage 3 and the charge gates of stage 1
cr r 0 {rload}
crb rb 0 {rload}
cq q 0 {qload}
cqb qb 0 {qload}

* feed the supply and CLK, rising at T/4 and falling at 3T/4
vvdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} {period/4-edge/2} {edge} {edge} {period/2-edge} {period})

* feed D with 0 1 1 0 1 0 0 1, changing halfway between rising edges
vd d 0 pwl(0 0
+ {0.75*period-edge/2} 0 {0.75*period+edge/2} {vdd}
+ {2.75*period-edge/2} {vdd} {2.75*period+edge/2} 0
+ {3.75*period-edge/2} 0 {3.75*period+edge/2} {vdd}
+ {4.75*period-edge/2} {vdd} {4.75*period+edge/2} 0
+ {6.75*period-edge/2} 0 {6.75*period+edge/2} {vdd})

.tran {period/2000} {8.3*period}

.control
run

let half = supply/2
let low = 0.1*supply
let high = 0.9*supply
let energy = integ(-supply*i(vvdd))
let clock_energy = integ(-v(clk)*i(vclk))

* start from failing values
let pulse_start_ns = 99
let pulse_width_ns = 0
let pulse_width_max_ns = 99
let pulse_end_ns = 99
let overlap_ns = 99
let q_delay_ns = 99
let r_delay_ns = 99
let r_edge_ns = 99
let errors = 0
let glitches = 0
let energy_fj = 1e9
let clock_energy_fj = 1e9
let unmeasured = 0
let q_delay = 0
let r_delay = 0
let r_edge = 0
let pulse_start = 0
let pulse_width = 1
let pulse_width_max = 0
let pulse_end = 0
let overlap = 0
let q_changes = 0
let r_changes = 0

* mark the crossings of VDD/2 on each output, between samples
let sample_time = time[1,length(time)-1]
foreach node q qb r rb
  let above = v($node) gt half
  let flips_$node = abs(above[1,length(above)-1] - above[0,length(above)-2])
end
let sim_end = time[length(time)-1]

* mark where R and RB are both above VDD/2
let both = (v(r)+v(rb)-abs(v(r)-v(rb)))/2
let both_high = both gt half
let both_opens = (both_high[1,length(both_high)-1] - both_high[0,length(both_high)-2]) gt 0
let both_closes = (both_high[0,length(both_high)-2] - both_high[1,length(both_high)-1]) gt 0

* Time at most this many windows a period, because a cell that chatters could open thousands. A period
* with more counts as unmeasured.
let most_windows = 20

let bit_index = 0
while bit_index < 8
  let rise_time = (bit_index+0.25)*bit_period
  let fall_time = rise_time+bit_period/2
  let next_rise = fall_time+bit_period/2
  let simulated = next_rise le sim_end

  * check Q and QB against D at the rising edge
  let d_bit = -1
  let q_before = -1
  let q_bit = -1
  let qb_bit = -1
  if simulated
    meas tran d_level find v(d) at=$&rise_time
    meas tran q_start find v(q) at=$&rise_time
    meas tran q_level find v(q) at=$&fall_time
    meas tran qb_level find v(qb) at=$&fall_time
    let d_bit = d_level gt half
    let q_before = q_start gt half
    let q_bit = q_level gt half
    let qb_bit = qb_level gt half
  end
  if (q_bit ne d_bit) or (qb_bit eq q_bit)
    let errors = errors+1
  end

  * check R and RB against Q after the reset pulse
  let r_bit = -1
  let rb_bit = -1
  let q_held = -2
  if simulated
    meas tran q_at_fall find v(q) at=$&fall_time
    meas tran r_start find v(r) at=$&rise_time
    meas tran rb_start find v(rb) at=$&rise_time
    meas tran r_level find v(r) at=$&next_rise
    meas tran rb_level find v(rb) at=$&next_rise
    let q_held = q_at_fall gt half
    let r_bit = r_level gt half
    let rb_bit = rb_level gt half
  end
  if (r_bit ne q_held) or (rb_bit eq r_bit)
    let errors = errors+1
  end

  if simulated and (bit_index gt 0)
    let period_window = (sample_time gt rise_time) and (sample_time le next_rise)

    * count crossings of Q and QB over the whole period, one for a new bit and none otherwise
    let expected = q_bit ne q_before
    let q_count = floor(mean(flips_q*period_window)*length(period_window)+0.5)
    let qb_count = floor(mean(flips_qb*period_window)*length(period_window)+0.5)
    let glitches = glitches+abs(q_count-expected)+abs(qb_count-expected)

    * Expect one crossing on a rail that changes, two on a rail that pulses and none on one held high.
    let r_expected = (r_start gt half) ne r_bit
    let rb_expected = (rb_start gt half) ne rb_bit
    let r_expected = r_expected+2*((r_start lt half) and (r_bit eq 0))
    let rb_expected = rb_expected+2*((rb_start lt half) and (rb_bit eq 0))
    let r_count = floor(mean(flips_r*period_window)*length(period_window)+0.5)
    let rb_count = floor(mean(flips_rb*period_window)*length(period_window)+0.5)
    let glitches = glitches+abs(r_count-r_expected)+abs(rb_count-rb_expected)

    * time a change of Q and QB
    if expected
      meas tran q_cross when v(q)=$&half cross=1 from=$&rise_time
      meas tran qb_cross when v(qb)=$&half cross=1 from=$&rise_time
      let q_delay = max(q_delay, max(q_cross, qb_cross)-rise_time)
      let q_changes = q_changes+1
    end

    * time the reset pulse, where R and RB are both high
    meas tran both_start find both at=$&fall_time
    meas tran both_end find both at=$&next_rise
    meas tran both_peak max both from=$&fall_time to=$&next_rise
    if (both_start lt half) and (both_end lt half) and (both_peak gt half)
      meas tran open_time when both=$&half rise=1 from=$&fall_time
      meas tran close_time when both=$&half fall=1 from=$&fall_time
      let pulse_start = max(pulse_start, open_time-fall_time)
      let pulse_width = min(pulse_width, close_time-open_time)
      let pulse_width_max = max(pulse_width_max, close_time-open_time)
      let pulse_end = max(pulse_end, close_time-fall_time)
    else
      let unmeasured = unmeasured+1
    end

    * Time every window of R and RB both high in the period. The first that opens after the
    * falling edge is the reset window, and any other adds to the overlap of the period.
    let spare = 0
    let reset_found = 0
    let window_count = floor(mean(both_opens*period_window)*length(period_window)+0.5)
    meas tran both_at_rise find both at=$&rise_time
    if both_at_rise gt half
      let close_count = floor(mean(both_closes*period_window)*length(period_window)+0.5)
      if close_count gt 0
        meas tran early_close when both=$&half fall=1 from=$&rise_time
        let spare = spare+early_close-rise_time
      else
        let spare = spare+next_rise-rise_time
      end
    end
    if window_count gt most_windows
      echo "cmos_timing: R and RB open $&window_count windows in period $&bit_index, more than are timed"
      let unmeasured = unmeasured+1
      let window_count = most_windows
    end
    let window_index = 1
    while window_index le window_count
      meas tran window_open when both=$&half rise=$&window_index from=$&rise_time
      let after_open = (sample_time gt window_open) and (sample_time le next_rise)
      let close_count = floor(mean(both_closes*after_open)*length(after_open)+0.5)
      let window_close = next_rise
      if close_count gt 0
        meas tran window_close when both=$&half fall=1 from=$&window_open
      end
      if (reset_found eq 0) and (window_open ge fall_time)
        let reset_found = 1
      else
        let spare = spare+window_close-window_open
      end
      let window_index = window_index+1
    end
    let overlap = max(overlap, spare)

    * time a data change on R and RB
    if (r_bit ne (r_start gt half)) and (rb_bit ne (rb_start gt half))
      meas tran r_cross when v(r)=$&half cross=1 from=$&fall_time
      meas tran rb_cross when v(rb)=$&half cross=1 from=$&fall_time
      let r_delay = max(r_delay, max(r_cross, rb_cross)-fall_time)
      let r_changes = r_changes+1
    end

    * time the 10-90% edges of both rails
    foreach rail r rb
      meas tran rail_start find v($rail) at=$&fall_time
      meas tran rail_end find v($rail) at=$&next_rise
      meas tran rail_peak max v($rail) from=$&fall_time to=$&next_rise
      if (rail_start lt low) and (rail_peak gt high)
        meas tran rise_low when v($rail)=$&low rise=1 from=$&fall_time
        meas tran rise_high when v($rail)=$&high rise=1 from=$&fall_time
        let r_edge = max(r_edge, rise_high-rise_low)
      end
      if (rail_end lt low) and (rail_peak gt high)
        meas tran fall_high when v($rail)=$&high fall=1 from=$&fall_time
        meas tran fall_low when v($rail)=$&low fall=1 from=$&fall_time
        let r_edge = max(r_edge, fall_low-fall_high)
      end
    end
  end
  if not simulated
    let unmeasured = unmeasured+1
  end
  let bit_index = bit_index+1
end

* take the supply energy over periods 1 to 7
let energy_from = bit_period
let energy_to = 8*bit_period
if energy_to le sim_end
  meas tran energy_start find energy at=$&energy_from
  meas tran energy_stop find energy at=$&energy_to
  meas tran clock_start find clock_energy at=$&energy_from
  meas tran clock_stop find clock_energy at=$&energy_to
  let energy_fj = 1e15*(energy_stop-energy_start)/7
  let clock_energy_fj = 1e15*(clock_stop-clock_start)/7
else
  let unmeasured = unmeasured+1
end

* count a delay that no data change timed as unmeasured
if q_changes eq 0
  let unmeasured = unmeasured+1
end
if r_changes eq 0
  let unmeasured = unmeasured+1
end

* keep the failing values when a measure did not run
if unmeasured eq 0
  let pulse_start_ns = 1e9*pulse_start
  let pulse_width_ns = 1e9*pulse_width
  let pulse_width_max_ns = 1e9*pulse_width_max
  let pulse_end_ns = 1e9*pulse_end
  let overlap_ns = 1e9*overlap
  let q_delay_ns = 1e9*q_delay
  let r_delay_ns = 1e9*r_delay
  let r_edge_ns = 1e9*r_edge
else
  echo "cmos_timing: $&unmeasured measures did not run, so the timing figures are set to fail"
end
print pulse_start_ns pulse_width_ns pulse_width_max_ns pulse_end_ns overlap_ns q_delay_ns r_delay_ns r_edge_ns errors glitches energy_fj clock_energy_fj unmeasured
.endc

.end
