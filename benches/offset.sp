* ==============================================================================
* offset.sp           comparator offset and trim at the filter output
* ==============================================================================

.include benches/mcu_input.inc

* The filter's leaf cells travel inside the core cell, which this bench
* does not instantiate, so they are included here.
.include spice/filter.spice
.include build/spice/gm.spice
.include build/spice/gm_wide.spice
.include build/spice/cmfb.spice


* ------------------------------------------------------------------------------
* Supply, reference and bias
* ------------------------------------------------------------------------------

Vdd      vdd    0      {vdd}
Ven      en     0      {vdd}
Ireference vdd  iref   10n
Rreference vdd  iref   1G
Creference iref 0      1p
Xbias    vdd 0 en iref pbias vref bias

* ------------------------------------------------------------------------------
* Filter input at the rectifier level, which tracks vref
* ------------------------------------------------------------------------------

* Vdiff sets the start of the ramp and the inputs of the operating points,
* Vramp adds the slow ramp of the transient and is zero in DC.
Vdiff    diff   ramp   0
Vramp    ramp   0      DC 0 PWL(0 0 {hold} 0 {hold+sweep} {2*span} {2*hold+sweep} {2*span}
+                              {2*hold+2*sweep} 0 {3*hold+2*sweep} 0)
Ecm      cm     0      vref 0 1
Einp     inp_source cm diff 0  0.5
Einn     inn_source cm diff 0 -0.5
* rectifier output resistance
Rinp     inp_source finp   1.5meg
Rinn     inn_source finn   1.5meg

* ------------------------------------------------------------------------------
* Filter, DAC and comparator
* ------------------------------------------------------------------------------

Xfilter     vdd 0 finp finn outp outn vref pbias filter
Vsink_p  outp   dac_p  0
Vsink_n  outn   dac_n  0
Xdac        vdd 0 dac_p dac_n code4 code3 code2 code1 code0 pbias dac
Xcomparator vdd 0 outp outn enable wake pbias comparator
Venable  enable 0      {vdd}

* MCU input load
Xload    wake vdd 0 mcu_input
Cload    wake   0      20f

Vcode4   code4  0      {vdd}
Vcode3   code3  0      0
Vcode2   code2  0      0
Vcode1   code1  0      0
Vcode0   code0  0      0

.param span  = 15m
.param sweep = 300u
.param hold  = 20u

* Tight relative tolerances, because looser ones stopped the ramp with
* 'timestep too small' at iref in up to 7 of 30 samples when the output
* stage snapped over. The current tolerance stays at its default, because at
* 0.01 pA the same stop came back in one sample with the 1 Tohm node shunt.
.option method=gear reltol=1e-5 trtol=1

.control
* The operating points need gmin and source stepping back, which the sign-off
* set-up skips in favour of a long transient operating point. reset restores
* the set-up's choice, so the line is repeated after it.
optran 0 1 1 100n 1m 0
save v(wake) v(outp) v(outn) v(vdd) i(Vsink_p) i(Vsink_n)

* defined before the first analysis so that they outlive its plot
let supply        = 0
let half          = 0
let gain          = 0
let trip          = 1
let release       = -1
let middle        = 0
let untrimmed_mv  = 1e3
let hysteresis_mv = 0
let trimmed_mv    = 1e3
let trim_code     = -1
let offset        = 0
let level         = vector(32)
let c             = 0
let bit           = 0
let b4            = 0
let b3            = 0
let b2            = 0
let b1            = 0
let b0            = 0
let step_mv       = 0
let level16       = 0
let sink          = vector(32)
let sink16        = 0
let transfer      = 0
let guess         = 0
let codes         = 0
let i             = 0
let output        = 0
let span          = 15m
let sweep         = 300u
let hold          = 20u
let tstop         = 0
let edges         = 0
let n             = 0
let above         = 0
let up_zero       = 0
let down_zero     = 0
let up_high       = 0
let down_high     = 0
let up_low        = 0
let down_low      = 0

* ------------------------------------------------------------------------------
* Thresholds, gain and midscale output from one slow ramp
* ------------------------------------------------------------------------------

* A DC sweep has to jump across the fold where the output stage snaps over,
* and in one sample Newton, gmin and source stepping all missed the other
* branch. A slow ramp carries the latch across on its own capacitance. The
* input moves 0.1 mV/us, the filter output 0.2 mV/us.
alterparam span  = $&span
alterparam sweep = $&sweep
alterparam hold  = $&hold
reset
optran 0 1 1 100n 1m 0
alter Vdiff dc = -$&span
let tstop = 3 * hold + 2 * sweep
tran 0.2u $&tstop 0 0.2u
let supply = v(vdd)[0]
let half   = supply / 2
let output = v(outp) - v(outn)

* one rise and one fall of wake, read at the filter output
let n     = length(time)
let above = v(wake) gt half
let edges = floor(mean(abs(above[1,n-1] - above[0,n-2])) * (n - 1) + 0.5)
meas tran trip_at    find output when v(wake)=$&half rise=1
meas tran release_at find output when v(wake)=$&half fall=1
let trip    = trip_at
let release = release_at
let middle        = (trip + release) / 2
let hysteresis_mv = 1000 * (trip - release)
if edges ne 2
  let hysteresis_mv = 0
end

* The filter lags the ramp by the same amount either way, so the mean of the
* up and the down ramp is the DC output.
let up_zero      = hold + sweep / 2
let down_zero    = 2 * hold + 1.5 * sweep
let up_high      = hold + 0.75 * sweep
let down_high    = 2 * hold + 1.25 * sweep
let up_low       = hold + 0.25 * sweep
let down_low     = 2 * hold + 1.75 * sweep
meas tran level_up    find output at=$&up_zero
meas tran level_down  find output at=$&down_zero
meas tran high_up     find output at=$&up_high
meas tran high_down   find output at=$&down_high
meas tran low_up      find output at=$&up_low
meas tran low_down    find output at=$&down_low
let level16 = (level_up + level_down) / 2
let gain    = (high_up + high_down - low_up - low_down) / (2 * span)

* ------------------------------------------------------------------------------
* Output at zero input for the end codes and around the trim
* ------------------------------------------------------------------------------

* A DC operating point of the filter at a new code can stop millivolts away
* from the level a transient settles to, while the DAC currents in it are
* exact. Each code's level is therefore built from its sink current and the
* transresistance between the end codes.
let untrimmed_mv = 1000 * (middle - level16)

* The comparator is switched off for these points, because near the trim
* code its output stage has two stable states and a third on its unstable
* branch. Its inputs are gates, so the filter and the DAC do not see it.
alter Vdiff   dc = 0
alter Venable dc = 0
op
let sink16 = i(Vsink_p) - i(Vsink_n)
let codes        = vector(7)
let codes[0]     = 0
let codes[1]     = 31
let i            = 0
while i lt 7

  * the code nearest the trim from the measured step, and two either side
  * because a major carry can be a whole step off
  if i eq 2
    let transfer = (level[0] - level[31]) / (sink[0] - sink[31])
    let step_mv  = 1000 * (level[0] - level[31]) / 31
    let guess    = floor(16 - untrimmed_mv / step_mv + 0.5)
    let codes[2] = guess - 2
    let codes[3] = guess - 1
    let codes[4] = guess
    let codes[5] = guess + 1
    let codes[6] = guess + 2
  end
  let c = codes[i]
  if c ge 0 and c le 31
    let bit = c
    let b4  = floor(bit / 16)
    let bit = bit - 16 * b4
    let b3  = floor(bit / 8)
    let bit = bit - 8 * b3
    let b2  = floor(bit / 4)
    let bit = bit - 4 * b2
    let b1  = floor(bit / 2)
    let b0  = bit - 2 * b1
    alter Vcode4 dc = $&b4 * $&supply
    alter Vcode3 dc = $&b3 * $&supply
    alter Vcode2 dc = $&b2 * $&supply
    alter Vcode1 dc = $&b1 * $&supply
    alter Vcode0 dc = $&b0 * $&supply
    op
    let level[c] = v(outp) - v(outn)
    let sink[c]  = i(Vsink_p) - i(Vsink_n)

    * offset is the output, referred to zero input, midway between trip and
    * release, and a higher code raises it
    if i ge 2
      let offset = 1000 * (middle - level16 - transfer * (sink[c] - sink16))
      if abs(offset) lt abs(trimmed_mv)
        let trimmed_mv = offset
        let trim_code  = c
      end
    end
  end
  let i = i + 1
end

* a ramp that chattered gives no figure
if edges ne 2
  let untrimmed_mv = 1e3
  let trimmed_mv   = 1e3
end

echo untrimmed_mv = $&untrimmed_mv
echo trim_code = $&trim_code
echo trimmed_mv = $&trimmed_mv
echo hysteresis_mv = $&hysteresis_mv
echo step_mv = $&step_mv
echo gain = $&gain
echo ramp_edges = $&edges

* CPU time of this run
shell python3 $ROOT/benches/cpu_time.py
.endc

.end
