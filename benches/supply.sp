* ==============================================================================
* supply.sp           supply to filter output gain at 100 kHz
* ==============================================================================

.include spice/saswur_analog.spice
.include benches/receiver.inc
.include benches/staircase.inc

* kept vectors only
.save v(wake) v(xdut.outp) v(xdut.outn)

.control
ac dec 20 1k 10meg
let difference = v(xdut.outp) - v(xdut.outn)
meas ac supply_gain find vdb(difference) at=100k
echo "gain_db = $&supply_gain"
.endc
.end
