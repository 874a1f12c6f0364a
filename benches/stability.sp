* ==============================================================================
* stability.sp        loop margins by double injection
* ==============================================================================

* The common-mode loops are probed in a second biquad with its control
* lines open. The core cell is simulated from its extraction, which has no
* biquad inside, so the filter's sources are included here.
.include spice/filter.spice
.include build/spice/gm.spice
.include build/spice/gm_wide.spice
.include build/spice/cmfb.spice

* ------------------------------------------------------------------------------
* Supply, reference and enable
* ------------------------------------------------------------------------------

Vdd          vdd      0        {vdd}
Venable      en       0        {vdd}

Ireference   vdd      iref     10n
Rreference   vdd      iref     1G
Creference   iref     0        1p

* ------------------------------------------------------------------------------
* Bias loop: front end with the board match, source quiet
* ------------------------------------------------------------------------------

Xbias        vdd 0 en iref pbias vref                    bias
Xota         vdd 0 rep vref drive3 pbias                 ota
Xcore        vdd 0 rfin load3 rep act vref pbias outp outn   core

.param carrier_hz = 915meg
.param match_l    = 55n
.param match_c    = 0.28p
.param match_loss = {25 * 6.283185307 * carrier_hz * match_l}

Rsource      source   0        50
Cseries      source   rfin     {match_c}
Lshunt       rfin     0        {match_l}
Rshunt_loss  rfin     0        {match_loss}

* ------------------------------------------------------------------------------
* Common-mode loops: a second filter with its control lines opened
* ------------------------------------------------------------------------------

Ireference_cm vdd     iref_cm  10n
Rreference_cm vdd     iref_cm  1G
Creference_cm iref_cm 0        1p
Xbias_cm     vdd 0 en iref_cm pbias_cm vref_cm           bias

* inputs at rest through the rectifier output resistance
Rinp         vref_cm  inp      1.5meg
Rinn         vref_cm  inn      1.5meg

Xbiquad      vdd 0 inp inn outp_cm outn_cm vref_cm pbias_cm drive1 load1 drive2 load2 biquad
Xcomparator  vdd 0 outp_cm outn_cm en wake pbias_cm      comparator

* DAC at code 16
Vcode_high   code_high 0       {vdd}
Xdac         vdd 0 outp_cm outn_cm code_high 0 0 0 0 pbias_cm dac

* ------------------------------------------------------------------------------
* Probes: a series voltage and a shunt current at the amplifier side
* ------------------------------------------------------------------------------

Vprobe1      load1    drive1   dc 0 ac 0
Iprobe1      0        drive1   dc 0 ac 0
Vprobe2      load2    drive2   dc 0 ac 0
Iprobe2      0        drive2   dc 0 ac 0
Vprobe3      load3    drive3   dc 0 ac 0
Iprobe3      0        drive3   dc 0 ac 0

.control
* Gmin and source stepping come back ahead of the sign-off set-up's long
* transient operating point, which stops with a time step too small at the
* bias's reference node at tt.
optran 0 1 1 100n 1m 0

* ------------------------------------------------------------------------------
* Tian probe, two runs a loop
* ------------------------------------------------------------------------------

* Return ratio T = (Tv Ti - 1) / (Tv + Ti + 2), with Tv = -v(drive)/v(load)
* under the voltage run and Ti = -(ix - 1)/ix under the current run, where
* ix is the probe current from the amplifier side into the load side.
* A loop of the wrong sign starts near -180 degrees and so prints a
* negative margin.
foreach loop 1 2 3
  alter vprobe$loop ac = 1
  alter iprobe$loop ac = 0
  ac dec 40 1 100meg
  set voltage_plot = $curplot
  let tv = -v(drive$loop) / v(load$loop)

  alter vprobe$loop ac = 0
  alter iprobe$loop ac = 1
  ac dec 40 1 100meg
  let ix = -i(vprobe$loop)
  let ti = -(ix - 1) / ix
  let tv = {$voltage_plot}.tv
  let t  = (tv * ti - 1) / (tv + ti + 2)

  let tdb = db(t)
  let tph = cph(t) * 180 / pi
  if tph[0] > 90
    let tph = tph - 360
  end
  if tph[0] < -270
    let tph = tph + 360
  end

  let fc = 0
  let phc = -360
  meas ac fc  when tdb=0 fall=1
  meas ac phc find tph at=fc
  let margin = 180 + phc
  if fc <= 0
    let margin = -180
  end
  if tdb[0] < 0
    let margin = -180
  end
  set margin$loop = $&margin
  let crossing_khz = fc / 1e3
  set crossing$loop = $&crossing_khz
  alter iprobe$loop ac = 0
end

let cm1 = $margin1
let cm2 = $margin2
let cm_pm_deg = cm1
if cm2 < cm1
  let cm_pm_deg = cm2
end
echo "cm_pm_deg = $&cm_pm_deg"
echo "bias_pm_deg = $margin3"
echo "bias_crossing_khz = $crossing3"

* CPU time of this run
shell python3 $ROOT/benches/cpu_time.py
.endc

.end
