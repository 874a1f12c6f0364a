* ==============================================================================
* supply.sp           supply to filter output gain at 100 kHz
* ==============================================================================

.include spice/saswur_analog.spice
.include benches/receiver.inc
.include benches/staircase.inc

* kept vectors only
.save v(wake) v(xdut.outp) v(xdut.outn)

.control

* The operating point after the staircase's reset failed on the
* schematic at ss_cold without gmin and source stepping, so both are on.
optran 0 1 1 100n 1m 0

ac dec 20 1k 10meg
let difference = v(xdut.outp) - v(xdut.outn)
meas ac supply_gain find vdb(difference) at=100k
echo "gain_db = $&supply_gain"

* CPU time of this run
shell python3 $ROOT/benches/cpu_time.py
.endc
.end
