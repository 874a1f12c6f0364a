* ==============================================================================
* core_filter.sp      filter response of the drawn core
* ==============================================================================

.include build/cells/bias.spice
.include build/cells/ota.spice
.include build/cells/dac.spice
.include build/cells/comparator.spice

* ------------------------------------------------------------------------------
* Supply, reference and enable
* ------------------------------------------------------------------------------

Vdd          vdd      0        {vdd}
Venable      en       0        {vdd}
Ireference   vdd      iref     10n
Rreference   vdd      iref     1G
Creference   iref     0        1p

* ------------------------------------------------------------------------------
* Core with its bias loop and loads
* ------------------------------------------------------------------------------

Xbias        vdd 0 en iref pbias vref                        bias
Xota         vdd 0 rep vref vg pbias                         ota
Xcore        vdd 0 rfin vg rep act vref pbias outp outn      core
Vcode_high   code_high 0       {vdd}
Xdac         vdd 0 outp outn code_high 0 0 0 0 pbias         dac
Xcomparator  vdd 0 outp outn en wake pbias                   comparator

* board match at baseband
Rboard       rfin     0        50

* ------------------------------------------------------------------------------
* Differential test signal at the filter inputs
* ------------------------------------------------------------------------------

* A differential AC current into act and rep leaves their operating point
* to the legs and the bias loop. The response is taken against the voltage
* it makes from act to rep, the filter's positive input, so it is the
* filter's own, with the drawn wiring on its nodes, whatever the legs'
* impedance.
Iact         0        act      dc 0 ac 1n
Irep         rep      0        dc 0 ac 1n

* Gear integration, because the transient that settles the operating point
* stops with a time step too small at ss_cold under the trapezoidal rule.
.option method=gear reltol=1e-4

.control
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
.endc

.end
