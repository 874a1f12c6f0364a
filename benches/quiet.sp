* ==============================================================================
* quiet.sp            RF off for 100 us with supply ripple
* ==============================================================================

.include spice/saswur_analog.spice
.include benches/receiver.inc
.include benches/staircase.inc

* kept vectors only
.save v(wake) v(xdut.outp) v(xdut.outn)


.control
tran 20n 125u
let difference = v(xdut.outp) - v(xdut.outn)
wrdata quiet.dat v(wake) difference

* CPU time of this run
shell python3 $ROOT/benches/cpu_time.py
.endc
.end
