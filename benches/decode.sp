* ==============================================================================
* decode.sp           0110 and a trailing 0 through the whole receiver
* ==============================================================================

.include spice/saswur_analog.spice
.include benches/receiver.inc
.include benches/staircase.inc

* kept vectors only, since every node of 0.7 M points fills 4 GB
.save v(wake) v(xdut.outp) v(xdut.outn) v(envelope) v(xdut.xcore.gate_active)

.control
ac lin 1 915meg 915meg
let match_gain = mag(v(xdut.xcore.gate_active))
let source_amplitude = rf_level / 1000 / match_gain
echo "match_gain = $&match_gain"

* The pattern 01100 starts at 20 us, 15 us after the code is applied.
alterparam rf_amp      = $&source_amplitude
alterparam carrier_on  = 30u
alterparam carrier_off = 50u
reset
tran 20n 75u

let difference = v(xdut.outp) - v(xdut.outn)
wrdata decode.dat v(wake) difference v(envelope)

* CPU time of this run
shell python3 $ROOT/benches/cpu_time.py
.endc
.end
