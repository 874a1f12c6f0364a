* ==============================================================================
* supply.sp           supply to filter output gain at 100 kHz
* ==============================================================================

.include spice/saswur_analog.spice
.include benches/receiver.inc
.include benches/staircase.inc

* kept vectors only
.save v(wake) v(xdut.outp) v(xdut.outn)

.control

* Code lines, en and the rail at their DC levels from time zero
alterparam dc_levels = 1
alterparam ripple    = 0
reset

ac dec 20 1k 10meg
let difference = v(xdut.outp) - v(xdut.outn)
meas ac supply_gain find vdb(difference) at=100k
echo "gain_db = $&supply_gain"

* CPU time of this run
shell python3 $ROOT/benches/cpu_time.py
.endc
.end
