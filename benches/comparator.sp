* ==============================================================================
* comparator.sp       comparator thresholds, delay and edges under ripple
* ==============================================================================

.include benches/mcu_input.inc

.param phase     = 0
.param period    = 62.5n
.param rate      = 8m
.param low       = -20m
.param high      = 20m
.param cm_shift  = 0
.param enable    = 1

* ------------------------------------------------------------------------------
* Supply with 60 mV peak-to-peak 16 MHz ripple
* ------------------------------------------------------------------------------

Vdd      supply 0      {vdd}
Vripple  vdd    supply DC 0 PULSE(-30m 30m {phase} 1n 1n {period/2-1n} {period})

* ------------------------------------------------------------------------------
* Bias cell from a 10 nA reference with its board impedance
* ------------------------------------------------------------------------------

Ireference vdd  iref   10n
Rreference vdd  iref   1G
Creference iref 0      1p
Xbias    vdd 0 en iref pbias vref bias

* ------------------------------------------------------------------------------
* Differential input at the filter output level
* ------------------------------------------------------------------------------

* Ramp from below the release to above the trip and back, with 1 us holds
* that let wake settle at both ends.
Vdiff    diff   0      PWL(0 {low} 1u {low} {1u+(high-low)/rate*1u} {high}
+                          {2u+(high-low)/rate*1u} {high} {2u+2*(high-low)/rate*1u} {low}
+                          {3u+2*(high-low)/rate*1u} {low})

* The filter outputs sit at vref, and cm_shift moves both inputs from there.
Binp     inp_source 0  V = v(vref) + {cm_shift} + v(diff)/2
Binn     inn_source 0  V = v(vref) + {cm_shift} - v(diff)/2
Ven      en     0      {enable * vdd}

* filter output nodes, integrator capacitance and a light source resistance
Rinp     inp_source inp  10k
Rinn     inn_source inn  10k
Cinp     inp    0      1p
Cinn     inn    0      1p

Vsense   vdd    vdd_c  0
Xcomparator vdd_c 0 inp inn en wake pbias comparator

* MCU input load
Xload    wake vdd 0 mcu_input
Cload    wake   0      20f

* Tight truncation and current tolerances, because the defaults stopped runs
* with 'timestep too small' at the edges of wake.
.option method=gear reltol=1e-4 trtol=1 abstol=1e-14

.control
* The DC sweeps need gmin and source stepping back, which the sign-off set-up
* skips in favour of a long transient operating point. reset restores the
* set-up's choice, so the line is repeated after every reset.
optran 0 1 1 100n 1m 0

save v(wake) v(diff) v(supply) v(inp) v(inn) i(Vsense)

* defined before the first analysis so that they outlive its plot
let half               = 0
let common_mode        = 0
let trip               = 1
let release            = -1
let low                = 0
let high               = 0
let slope              = 0
let ramp               = 0
let tstop              = 0
let turn               = 0
let worst              = 1
let rise_worst         = 0
let fall_worst         = 0
let release_fast       = 0
let release_slow       = 0
let found              = 0
let up                 = 0
let down               = 0
let rise_delay         = 0
let fall_delay         = 0
let hold_start         = 0
let hold_stop          = 0
let current_low_na     = 0
let current_high_na    = 0
let current_sleep_na   = 0
let current_idle_na    = 0
let idle               = 0
let wake_sleep_v       = 0
let k                  = 0
let shift              = 0
let pass               = 0
let rates              = vector(2)
let rates[0]           = 8m
let rates[1]           = 4m

op
let half        = v(supply) / 2
let common_mode = (v(inp) + v(inn)) / 2

* ------------------------------------------------------------------------------
* Thresholds from DC sweeps, which hold the latch state between points
* ------------------------------------------------------------------------------

dc Vdiff -20m 20m 0.1m
meas dc trip_at when v(wake)=$&half rise=1
let trip = trip_at
dc Vdiff 20m -20m -0.1m
meas dc release_at when v(wake)=$&half fall=1
let release = release_at

* current 4 mV under the release, where the RF-off level sits once trimmed
let idle = release - 4m
meas dc idle_current find i(Vsense) when v(diff)=$&idle fall=1
let current_idle_na = 1e9 * idle_current

* ------------------------------------------------------------------------------
* Ramps through both thresholds at 8 ripple phases, 8 and 4 mV/us
* ------------------------------------------------------------------------------

* 10 mV past each threshold is over a microsecond of overdrive at either slope.
let low  = release - 10m
let high = trip + 10m
alterparam low  = $&low
alterparam high = $&high
while pass lt 2
  let slope = rates[pass]
  alterparam rate = $&slope
  let ramp  = (high - low) / slope * 1u
  let tstop = 3u + 2 * ramp
  let turn  = 1.5u + ramp
  let fall_worst = 0
  let k = 0
  while k < 8
    let shift = k * 62.5n / 8
    alterparam phase = $&shift
    reset
    optran 0 1 1 1u 1m 0
    tran 2n $&tstop 0 5n

    * edges at mid-supply, counted on the up and the down ramp separately
    let n     = length(time)
    let above = v(wake) gt half
    let edge  = abs(above[1,n-1] - above[0,n-2])
    let t     = time[1,n-1]
    let up    = floor(mean(edge * (t lt turn)) * (n - 1) + 0.5)
    let down  = floor(mean(edge * (t ge turn)) * (n - 1) + 0.5)
    if abs(up - 1) gt abs(worst - 1) or (abs(up - 1) eq abs(worst - 1) and up gt worst)
      let worst = up
    end
    if abs(down - 1) gt abs(worst - 1) or (abs(down - 1) eq abs(worst - 1) and down gt worst)
      let worst = down
    end

    * delay from the crossing of each DC threshold to the first edge
    if up ge 1 and down ge 1
      meas tran rise_at when v(wake)=$&half rise=1
      meas tran fall_at when v(wake)=$&half fall=1
      let rise_delay = rise_at - 1u - (trip - low) / slope * 1u
      let fall_delay = fall_at - 2u - ramp - (high - release) / slope * 1u
      if rise_delay gt rise_worst and pass eq 0
        let rise_worst = rise_delay
      end
      if fall_delay gt fall_worst
        let fall_worst = fall_delay
      end
      let found = found + 1
    end
    echo rate $&slope phase $&k edges up $&up down $&down
    let k = k + 1
  end
  if pass eq 0
    let release_fast = fall_worst
  else
    let release_slow = fall_worst
  end
  let pass = pass + 1
end

* comparator current in the holds of the last run, wake low and wake high
meas tran low_current  avg i(Vsense) from=0.5u to=1u
let hold_start = 1.5u + ramp
let hold_stop  = 2u + ramp
meas tran high_current avg i(Vsense) from=$&hold_start to=$&hold_stop
let current_low_na  = 1e9 * low_current
let current_high_na = 1e9 * high_current

* ------------------------------------------------------------------------------
* Sleep, en low from the start
* ------------------------------------------------------------------------------

alterparam enable = 0
reset
optran 0 1 1 100n 1m 0
tran 2n 2u 0 5n
meas tran sleep_current avg i(Vsense) from=1u to=2u
meas tran sleep_wake    max v(wake)   from=1u to=2u
let current_sleep_na = 1e9 * sleep_current
let wake_sleep_v     = sleep_wake

let trip_mv               = 1000 * trip
let release_mv            = 1000 * release
let hysteresis_mv         = trip_mv - release_mv
let delay_us              = 1e6 * release_fast
if rise_worst gt release_fast
  let delay_us = 1e6 * rise_worst
end
let release_delay_us      = 1e6 * release_fast
let release_delay_slow_us = 1e6 * release_slow
if found lt 16
  let delay_us              = 1e3
  let release_delay_us      = 1e3
  let release_delay_slow_us = 1e3
end
echo edges_per_crossing = $&worst
echo input_cm_v = $&common_mode
echo trip_mv = $&trip_mv
echo release_mv = $&release_mv
echo hysteresis_mv = $&hysteresis_mv
echo delay_us = $&delay_us
echo release_delay_us = $&release_delay_us
echo release_delay_slow_us = $&release_delay_slow_us
echo current_low_na = $&current_low_na
echo current_high_na = $&current_high_na
echo current_idle_na = $&current_idle_na
echo current_sleep_na = $&current_sleep_na
echo wake_sleep_v = $&wake_sleep_v

* CPU time of this run
shell python3 $ROOT/benches/cpu_time.py
.endc

.end
