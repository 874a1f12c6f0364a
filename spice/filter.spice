* ==============================================================================
* filter.spice        fully differential gm-C biquad
* ==============================================================================

* ------------------------------------------------------------------------------
* Filter
* ------------------------------------------------------------------------------

* Both common-mode control lines stay open inside biquad, so the stability
* bench can probe them without a copy of the filter.
.subckt filter vdd vss inp inn outp outn vref pbias
Xbiquad  vdd vss inp inn outp outn vref pbias ctl1 ctl1 ctl2 ctl2 biquad
.ends filter

* ------------------------------------------------------------------------------
* Biquad with open control lines
* ------------------------------------------------------------------------------

.subckt biquad vdd vss inp inn outp outn vref pbias drive1 load1 drive2 load2

* first integrator, input pair at twice the feedback tail
Xin1     vdd vss inp  inn  xp   xn   load1 pbias gm_wide
Xin2     vdd vss inp  inn  xp   xn   load1 pbias gm_wide
Xfb      vdd vss outp outn xn   xp   load1 pbias gm_wide
Xdamp    vdd vss xp   xn   xn   xp   load1 pbias gm
Xcm1     vdd vss xp   xn   vref drive1 pbias cmfb

* second integrator
Xout1    vdd vss xp   xn   outp outn load2 pbias gm
Xout2    vdd vss xp   xn   outp outn load2 pbias gm
Xcm2     vdd vss outp outn vref drive2 pbias cmfb

* integrating capacitors, 0.75 pF each
* The drawn wiring and the gm gates add about 0.3 pF to each node, so the
* capacitors are made smaller to hold the extracted cutoff near 83 kHz at tt
* and above 72 kHz at fast and hot with the capacitors at wcs.
XCxp     xp   vss cap_cmim w=22.4u l=22.4u m=1
XCxn     xn   vss cap_cmim w=22.4u l=22.4u m=1
XCoutp   outp vss cap_cmim w=22.4u l=22.4u m=1
XCoutn   outn vss cap_cmim w=22.4u l=22.4u m=1

.ends biquad
