* ==============================================================================
* core_filter.sp      cutoff of the core from the active gate
* ==============================================================================

* The response is taken from the active gate to the filter output, so the
* gate network's high-pass from rfin divides out and the detector leg and
* the filter remain, as the envelope sees them.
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
Xcore        vdd 0 rfin vg rep vref pbias outp outn          core
Vcode_high   code_high 0       {vdd}
Xdac         vdd 0 outp outn code_high 0 0 0 0 pbias         dac
Xcomparator  vdd 0 outp outn en wake pbias                   comparator

* Gear integration, because the transient that settles the operating point
* stops with a time step too small at ss_cold under the trapezoidal rule.
.option method=gear reltol=1e-4

* test signal straight onto rfin, which the board holds at ground at baseband
Vrf          rfin     0        dc 0 ac 1

.control
ac dec 40 100 10meg
let gate  = v(xcore.gate_active)
let hmag  = mag((v(outp) - v(outn)) / gate)
let hnorm = hmag / hmag[0]
meas ac f3db when hnorm=0.70711 fall=1
let cutoff_khz = f3db / 1e3
let gain_db    = db(hmag[0])
print cutoff_khz gain_db
.endc

.end
