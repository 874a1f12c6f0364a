* ==============================================================================
* saswur_analog.spice wake-up receiver analog top
* ==============================================================================

.subckt saswur_analog vdd vss en iref rfin code4 code3 code2 code1 code0 wake

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------

Xbias        vdd vss en iref pbias vref                       bias
Xota         vdd vss rep vref vg pbias                        ota
Xcore        vdd vss rfin vg rep act vref pbias outp outn     core
Xdac         vdd vss outp outn code4 code3 code2 code1 code0 pbias dac
Xcomparator  vdd vss outp outn en wake pbias                  comparator

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------

* Metal 2 at about 0.1 fF/um over field oxide, routed in a 150 um square floor
* plan. outp and outn are loaded equally because any difference turns supply
* ripple into a differential signal.
Cwire_pbias  pbias vss 30f
Cwire_vref   vref  vss 15f
Cwire_vg     vg    vss 5f
Cwire_rep    rep   vss 5f
Cwire_outp   outp  vss 10f
Cwire_outn   outn  vss 10f
Cwire_en     en    vss 20f
Cwire_code4  code4 vss 10f
Cwire_code3  code3 vss 10f
Cwire_code2  code2 vss 10f
Cwire_code1  code1 vss 10f
Cwire_code0  code0 vss 10f
Cwire_wake   wake  vss 10f

.ends
