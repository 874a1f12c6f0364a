* ==============================================================================
* detector.sp         detector pair step through the board match
* ==============================================================================

* Trapezoidal integration on purpose. Gear damps the high-Q match by about 7%
* at this step, and the gate would then see less than the stated peak.
.option reltol=1e-4

* ------------------------------------------------------------------------------
* Supply, reference and enable
* ------------------------------------------------------------------------------

Vdd          vdd      0        {vdd}
Ireference   vdd      iref     10n
Rreference   vdd      iref     1G
Creference   iref     0        1p
Venable      en       0        {vdd}

* ------------------------------------------------------------------------------
* Front end
* ------------------------------------------------------------------------------

Xbias        vdd 0 en iref pbias vref                bias
Xota         vdd 0 rep vref vg pbias                 ota
Xcore        vdd 0 rfin vg rep act vref pbias outp outn  core

* ------------------------------------------------------------------------------
* RF from 50 ohm through the board match
* ------------------------------------------------------------------------------

* Lp and Cs match 50 ohm to the loss of Lp in parallel with the gate network,
* which looks like 0.27 pF at 915 MHz.
.param carrier_hz = 915meg
.param match_l    = 55n
.param match_c    = 0.28p
.param match_loss = {25 * 6.283185307 * carrier_hz * match_l}

* The gate mean recovers through Rb with about 0.7 us, so each amplitude is
* held for 3 us or more and the step is read in its last 0.2 us.
.param off_end    = 0.3u
.param low_end    = 3.8u
.param high_end   = 6.8u
.param window     = 0.2u
.param ramp       = 20n

.csparam off_end  = {off_end}
.csparam low_end  = {low_end}
.csparam high_end = {high_end}
.csparam window   = {window}

* Peak at the active gate, set from the AC gain below.
.param gate_low   = 25m
.param gate_high  = 40m
.param emf_low    = 0
.param emf_high   = 0

.csparam gate_low  = {gate_low}
.csparam gate_high = {gate_high}

Venvelope    envelope 0        PWL(0 0 {off_end} 0 {off_end + ramp} {emf_low} {low_end} {emf_low} {low_end + ramp} {emf_high})
Bcarrier     carrier  0        V = v(envelope) * sin(6.283185307 * {carrier_hz} * time)
Vcarrier_ac  emf      carrier  dc 0 ac 1
Rsource      emf      source   50
Cseries      source   rfin     {match_c}
Lshunt       rfin     0        {match_l}
Rshunt_loss  rfin     0        {match_loss}

.control
set noaskquit

* gain from the source EMF to the active gate
ac lin 1 915meg 915meg
let gate_gain = mag(v(xcore.gate_active))
echo "gate_gain = $&gate_gain"
let emf_low  = gate_low / gate_gain
let emf_high = gate_high / gate_gain
alterparam emf_low  = $&emf_low
alterparam emf_high = $&emf_high
reset

* replica drain over U_T at the run temperature
op
let thermal = 1.380649e-23 * (273.15 + $temp) / 1.602176634e-19
let vd0_ut  = v(xcore.xreplica.drain) / thermal
let rep_v   = v(rep)
let vref_v  = v(vref)
echo "vd0_ut = $&vd0_ut"
echo "rep_v = $&rep_v"
echo "vref_v = $&vref_v"

* settled steps at 25 and 40 mV peak
save act xcore.gate_active
tran 20p $&high_end 0 40p
let off_from  = off_end - window
let low_from  = low_end - window
let high_from = high_end - window
let peak_from = high_end - 10n
meas tran act_off  avg act from=$&off_from  to=$&off_end
meas tran act_low  avg act from=$&low_from  to=$&low_end
meas tran act_high avg act from=$&high_from to=$&high_end
meas tran gate_pp  pp  xcore.gate_active from=$&peak_from to=$&high_end
let step25_mv = (act_off - act_low) * 1e3
let step40_mv = (act_off - act_high) * 1e3
let gate_peak = gate_pp / 2 * 1e3
echo "step25_mv = $&step25_mv"
echo "step40_mv = $&step40_mv"
echo "gate_peak_mv = $&gate_peak"

* CPU time of this run
shell python3 $ROOT/benches/cpu_time.py
.endc

.end
