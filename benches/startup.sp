* ==============================================================================
* startup.sp          enable from sleep to a quiet comparator
* ==============================================================================

.include spice/saswur_analog.spice
.include benches/receiver.inc
.include benches/staircase.inc

* kept vectors only
.save v(wake) v(xdut.outp) v(xdut.outn) v(en) v(envelope) v(vdd) v(iref)
.save v(xdut.xbias.ngate) v(xdut.pbias) v(xdut.vg) v(xdut.xcore.gate_active) i(vsupply)

* With burst = 1 a 40 mV burst of 01100 starts 200 us after enable. It
* doubles the cost of the run, so CI runs the start-up alone.
.param burst = 0
.csparam burst_level = {burst}

* With sleep_pulse > 0 the receiver starts settled, and en drops for that
* long 2 us into the run. Every figure then counts from the second rise.
.param sleep_pulse = 0
.csparam pulse_level = {sleep_pulse}

* bias lines within this of their level 200 us after enable
.param settle_band = 2m
.csparam band = {settle_band}

.control
ac lin 1 915meg 915meg
let source_amplitude = 40 / 1000 / mag(v(xdut.xcore.gate_active))
let stop = 203u
if burst_level > 0.5
  alterparam rf_amp      = $&source_amplitude
  alterparam carrier_on  = 212u
  alterparam carrier_off = 232u
  let stop = 257u
end

* The stored code is held through sleep, so it stands from the start.
alterparam preset_time  = 0
alterparam enable_start = 0
alterparam enable_time  = 2u
reset

let supply = half_supply * 2
if pulse_level > 0
  let pulse_end = 2u + pulse_level
  let pulse_top = pulse_end + 2n
  let stop      = pulse_end + 201u
  alter @venable[pwl] = [ 0 $&supply 2u $&supply 2.002u 0 $&pulse_end 0 $&pulse_top $&supply ]
end
tran 20n $&stop

let difference = v(xdut.outp) - v(xdut.outn)
let ngate      = v(xdut.xbias.ngate)
let pbias      = v(vdd) - v(xdut.pbias)
let vg         = v(xdut.vg)
wrdata startup.dat v(wake) difference v(en) v(envelope) ngate pbias vg

let supply = half_supply * 2
let begin  = 2u + pulse_level + 1n

* ------------------------------------------------------------------------------
* Sleep current
* ------------------------------------------------------------------------------

* The bench's reference source hangs on vdd, so its branch is taken out of
* the supply current. The window holds 26 whole ripple periods.
if pulse_level = 0
  let receiver_current = -i(vsupply) - 10n - (v(vdd) - v(iref)) / 1G
  meas tran sleep_current avg receiver_current from=0.25u to=1.875u
  meas tran reference_voltage avg v(iref) from=0.25u to=1.875u
  let sleep_na = sleep_current * 1e9
  let sleep_reference_na = (10n + (supply - reference_voltage) / 1G) * 1e9
  echo "sleep_na = $&sleep_na"
  echo "sleep_reference_na = $&sleep_reference_na"
end

* ------------------------------------------------------------------------------
* Bias line settling
* ------------------------------------------------------------------------------

* pbias is bypassed to vdd, so it is judged as a gate drive from vdd.
let final_time = begin + 200u
let window_start = final_time - 2u
let index  = vector(length(time))
let within = (time ge begin) * (time le final_time)

foreach line ngate pbias vg
  meas tran $line[0]_final avg $line from=$&window_start to=$&final_time
  let away = within * (abs($line - $line[0]_final) gt band)
  let last = vecmax(away * index)
  let settle = 0
  if last > 0
    let settle = (time[last + 1] - begin) * 1e6
  end
  echo "$line[0]_settle_us = $&settle"
end

* ------------------------------------------------------------------------------
* Recovery after a short sleep
* ------------------------------------------------------------------------------

* Same rule as quiet_us: the output within 1.5 mV of its level at 200 us,
* wake low there, and no later wake edge.
if pulse_level > 0
  meas tran final_difference avg difference from=$&window_start to=$&final_time
  let away = within * (abs(difference - final_difference) gt 1.5m)
  let last = vecmax(away * index)
  let settled = begin
  if last > 0
    let settled = time[last + 1]
  end
  let high = within * (v(wake) gt half_supply)
  let changes = high[1, length(high) - 1] - high[0, length(high) - 2]
  let edge_index = vecmax(abs(changes) * index[1, length(index) - 1])
  let last_edge = time[edge_index]
  if last_edge > settled
    let settled = last_edge
  end
  meas tran wake_final find v(wake) at=$&final_time
  if wake_final > half_supply
    echo "pulse_quiet_us = nan"
  else
    let pulse_quiet_us = (settled - begin) * 1e6
    echo "pulse_quiet_us = $&pulse_quiet_us"
  end
end

* CPU time of this run
shell python3 $ROOT/benches/cpu_time.py
.endc
.end
