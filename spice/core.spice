* ==============================================================================
* core.spice          detector pair, gate network and filter
* ==============================================================================

.subckt core vdd vss rfin vg rep act vref pbias outp outn

* ------------------------------------------------------------------------------
* Detector legs
* ------------------------------------------------------------------------------

Xactive      vdd vss gate_active  act pbias  rectifier
Xreplica     vdd vss gate_replica rep pbias  rectifier

* ------------------------------------------------------------------------------
* Gate network
* ------------------------------------------------------------------------------

* 1 Mohm each, so the Rb C pole sits near 120 kHz above the loop crossover
XRb_active   vg           gate_active  vss  rhigh  w=0.5e-6  l=309e-6  m=1  b=0
XRb_replica  vg           gate_replica vss  rhigh  w=0.5e-6  l=309e-6  m=1  b=0

* 1 pF each, so both gates see the same Rb C at baseband
XCin         rfin         gate_active       cap_cmim  w=25.6e-6  l=25.6e-6  m=1
XCr          gate_replica vss               cap_cmim  w=25.6e-6  l=25.6e-6  m=1

* ------------------------------------------------------------------------------
* Dummy OTA input on act
* ------------------------------------------------------------------------------

* Off, with source and drain at vss, so act sees gate to n-well capacitance
* as rep sees it at the OTA input. It is narrower than the OTA input because
* that device conducts, which changes its coupling from the well. At 2 um
* the two couplings cancel best on the whole receiver at the searched code,
* and the gain from vdd moves by about 8 dB for 0.5 um either way.
XMdummy      vss act vss vdd  sg13_lv_pmos  w=2u    l=4u  ng=1  m=1

* ------------------------------------------------------------------------------
* Filter
* ------------------------------------------------------------------------------

Xfilter      vdd vss rep act outp outn vref pbias  filter

.ends
