* ==============================================================================
* power.sp            supply power at midscale with ripple
* ==============================================================================

.include spice/saswur_analog.spice
.include benches/receiver.inc

* kept vectors only
.save v(vdd) i(vsupply)

.param stair       = 0
.param code        = 16
.param preset_time = 0


.control
tran 20n 30u
let drawn = -v(vdd) * i(vsupply)
meas tran supply_power avg drawn from=20u to=30u
let analog_uw = supply_power * 1e6
echo "analog_uw = $&analog_uw"

* CPU time of this run
shell python3 $ROOT/benches/cpu_time.py
.endc
.end
