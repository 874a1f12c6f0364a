* ==============================================================================
* filter.sp           gm-C biquad response, range and transresistance
* ==============================================================================

* The filter's leaf cells travel inside the core cell, which this bench
* does not instantiate, so they are included here.
.include spice/filter.spice
.include build/spice/gm.spice
.include build/spice/gm_wide.spice
.include build/spice/cmfb.spice

* ------------------------------------------------------------------------------
* Supply, reference and bias
* ------------------------------------------------------------------------------

Vdd      vdd         0      {vdd}
Vss      vss         0      0
Vsense   vdd         vdd_f  0

Ven      en          vss    {vdd}
Iref     vdd         iref   10n
Rref     vdd         iref   1g
Cref     iref        vss    1p
Xbias    vdd vss en iref pbias vref bias

* ------------------------------------------------------------------------------
* Differential input at the rectifier level, which tracks vref
* ------------------------------------------------------------------------------

Ecm      cm          vss    vref vss 1
Vdiff    diff        vss    dc 0 ac 1
Einp     inp_src     cm     diff vss  0.5
Einn     inn_src     cm     diff vss -0.5
* rectifier output resistance
Rinp     inp_src     inp    1.5meg
Rinn     inn_src     inn    1.5meg

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------

Xfilter  vdd_f vss inp inn outp outn vref pbias filter

* ------------------------------------------------------------------------------
* Comparator
* ------------------------------------------------------------------------------

Vencmp   encmp       vss    {vdd}
Xcomp    vdd vss outp outn encmp wake pbias comparator

* ------------------------------------------------------------------------------
* DAC at code 16
* ------------------------------------------------------------------------------

Vcode_high code_high vss   {vdd}
Xdac     vdd vss outp outn code_high vss vss vss vss pbias dac

* Test current sunk from outp for the transresistance
Itest    outp        vss    dc 0 ac 0

.control
* The DC sweeps need gmin and source stepping back, which the sign-off set-up
* skips in favour of a long transient operating point.
optran 0 1 1 1u 1m 0


* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------

op
let output_cm_v = (v(outp) + v(outn)) / 2
let filter_na   = i(vsense) * 1e9
let offset_mv   = (v(outp) - v(outn)) * 1e3
let vref_v      = v(vref)
print vref_v output_cm_v filter_na offset_mv

* ------------------------------------------------------------------------------
* Small-signal response
* ------------------------------------------------------------------------------

* The comparator is held latched low, as it sits with RF off, by 10 mV
* at the filter output. At zero input its operating point can stop on the
* balanced, unstable branch, where its input loading moves the cutoff by
* about 4%.
alter vdiff dc = -5m

* Q is taken from the gain at the -90 degree point, where a second-order
* low-pass has exactly the DC gain times Q.
ac dec 40 100 10meg
let hmag  = mag(v(outp) - v(outn))
let hnorm = hmag / hmag[0]
let hph   = cph(v(outp) - v(outn)) * 180 / pi
meas ac f3db when hnorm=0.70711 fall=1
meas ac f90  when hph=-90 fall=1
meas ac h90  find hnorm at=f90
let gain_db    = db(hmag[0])
let cutoff_khz = f3db / 1e3
let q          = h90
print cutoff_khz gain_db q

* ------------------------------------------------------------------------------
* Transresistance at the outputs
* ------------------------------------------------------------------------------

* A current sunk from outp alone lowers v(outp)-v(outn) by the figure
* below, so moving one DAC unit from outn to outp steps it by twice that.
* It is taken as a 10 Hz response, so the comparator never changes state.
alter vdiff ac = 0
alter itest ac = 1
ac lin 1 10 10
let transresistance_mohm = mag(v(outp) - v(outn)) / 1e6
print transresistance_mohm

* ------------------------------------------------------------------------------
* DC transfer and compression at 40 mV out
* ------------------------------------------------------------------------------

* The comparator is disabled for the sweep, because its latch makes the
* DC solution fragile where the output crosses its trip point. Its input
* gates draw picoamperes either way.
alter vencmp dc = 0
dc vdiff -2m 40m 0.25m
let vod = v(outp) - v(outn)
let vin = v(diff)
meas dc vo_lo find vod at=-1m
meas dc vo_hi find vod at=1m
meas dc vin40 find vin when vod=0.04 rise=1
let gain_small      = (vo_hi - vo_lo) / 2m
let compression_pct = 100 * (1 - 0.04 / (gain_small * vin40))
print compression_pct
.endc

.end
