* ==============================================================================
* filter.sp           filter response of the drawn core
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply, reference and enable
* ------------------------------------------------------------------------------

Vdd          vdd        0         {vdd}
Venable      en         0         {vdd}
Ireference   vdd        iref      10n
Rreference   vdd        iref      1G
Creference   iref       0         1p

* ------------------------------------------------------------------------------
* Core with its bias loop and loads
* ------------------------------------------------------------------------------

Xbias        vdd 0 en iref pbias vref                        bias
Xota         vdd 0 rep vref vg pbias                         ota
Xcore        vdd 0 rfin vg rep act vref pbias outp outn      core
Vcode_high   code_high  0         {vdd}
Xdac         vdd 0 outp outn code_high 0 0 0 0 pbias         dac
Vcomparator  encmp      0         {vdd}
Xcomparator  vdd 0 outp outn encmp wake pbias                comparator

* board match at baseband
Rboard       rfin       0         50

* ------------------------------------------------------------------------------
* Differential test current at the filter inputs
* ------------------------------------------------------------------------------

* A differential current into act and rep leaves their operating point to
* the legs and the bias loop. Every figure is taken against the voltage it
* makes from act to rep, the filter's positive input, so it is the filter's
* own, with the drawn wiring on its nodes, whatever the legs' impedance.
* The ramp is used by the transient alone, which reads the DC transfer.
Vdrive       drive      0         dc 0 ac 1 PWL(0 0.5 20u 0.5 2.02m -6)
Gact         0          act       drive 0  1n
Grep         rep        0         drive 0  1n

* test current sunk from outp for the transresistance
Itest        outp       0         dc 0 ac 0

* Gear integration, because the transient that settles the operating point
* stops with a time step too small at ss_cold under the trapezoidal rule.
.option method=gear reltol=1e-4

.control
* Newton, gmin and source stepping come back ahead of the sign-off set-up's
* long transient operating point, which stops with a time step too small at
* the bias's reference node at ss_cold with the extracted core. Without the
* plain Newton start the whole chain failed at tt on the shielded drawing.
optran 1 1 1 100n 1m 0

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------

* The comparator is held latched low, as it sits with RF off, by about
* 10 mV at the filter output. At zero input its operating point can stop on
* the balanced, unstable branch, where its input loading moves the cutoff.
alter vdrive dc = 0.5
op
let input_mv  = (v(rep) - v(act)) * 1e3
let output_mv = (v(outp) - v(outn)) * 1e3
let output_cm_v = (v(outp) + v(outn)) / 2
print input_mv output_mv output_cm_v

* ------------------------------------------------------------------------------
* Small-signal response
* ------------------------------------------------------------------------------

* Q is taken from the gain at the -90 degree point, where a second-order
* low-pass has exactly the DC gain times Q.
ac dec 40 100 10meg
let response = (v(outp) - v(outn)) / (v(rep) - v(act))
let hmag  = mag(response)
let hnorm = hmag / hmag[0]
let hph   = cph(response) * 180 / pi
meas ac f3db when hnorm=0.70711 fall=1
meas ac f90  when hph=-90 fall=1
meas ac h90  find hnorm at=f90
let cutoff_khz = f3db / 1e3
let gain_db    = db(hmag[0])
let q          = h90
print cutoff_khz gain_db q

* response for the datasheet's plot
let gain_response_db = db(hmag)
set wr_singlescale
set wr_vecnames
wrdata filter_response.dat gain_response_db hph

* ------------------------------------------------------------------------------
* Transresistance at the outputs
* ------------------------------------------------------------------------------

* A current sunk from outp alone lowers v(outp)-v(outn) by the figure
* below, so moving one DAC unit from outn to outp steps it by twice that.
* It is taken as a 10 Hz response, so the comparator never changes state.
alter vdrive ac = 0
alter itest ac = 1
ac lin 1 10 10
let transresistance_mohm = mag(v(outp) - v(outn)) / 1e6
print transresistance_mohm

* ------------------------------------------------------------------------------
* DC transfer and compression at 40 mV out
* ------------------------------------------------------------------------------

* The transfer is read on a 2 ms ramp of the drive, slow enough that the
* filter's delay shifts the output by under 0.1 mV. Separate operating
* points at each drive failed at the bias's reference node at tt. The
* comparator sleeps through the ramp, because its snap at the trip point
* stopped the run there with a time step too small. Its input gates draw
* picoamperes either way.
alter vcomparator dc = 0
tran 1u 2.02m
let vod = v(outp) - v(outn)
let vin = v(rep) - v(act)
meas tran vo_lo find vod when vin=-1m cross=1
meas tran vo_hi find vod when vin=1m cross=1
meas tran vin40 find vin when vod=0.04 cross=1
let gain_small      = (vo_hi - vo_lo) / 2m
let compression_pct = 100 * (1 - 0.04 / (gain_small * vin40))
print gain_small compression_pct

* CPU time of this run
shell python3 $ROOT/benches/cpu_time.py
.endc

.end
