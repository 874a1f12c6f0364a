* ==============================================================================
* supply.sp           supply to filter output gain at 100 kHz
* ==============================================================================

.include spice/saswur_analog.spice
.include benches/receiver.inc

* Gear integration for the code staircase, which has no carrier. With the
* trapezoidal rule the transient operating point stopped with 'timestep too
* small' at ss_cold.
.option method=gear reltol=1e-4

.include benches/staircase.inc

* ------------------------------------------------------------------------------
* Second receiver with a supply of its own for each block
* ------------------------------------------------------------------------------

* The same blocks and wire loads as saswur_analog, sharing the bench's
* enable and code lines. Each block's supply is the bench rail through a
* source whose AC part injects ripple into that block alone. pbias is
* bypassed to vdd, so it follows the supply of each block that it feeds
* through a source of its own.
Vsplit_bias        vdd_bias        vdd      dc 0 ac 0
Vsplit_ota         vdd_ota         vdd      dc 0 ac 0
Vsplit_core        vdd_core        vdd      dc 0 ac 0
Vsplit_dac         vdd_dac         vdd      dc 0 ac 0
Vsplit_comparator  vdd_comparator  vdd      dc 0 ac 0

Vpbias_ota         pbias_ota        pbias_s  dc 0 ac 0
Vpbias_core        pbias_core       pbias_s  dc 0 ac 0
Vpbias_dac         pbias_dac        pbias_s  dc 0 ac 0
Vpbias_comparator  pbias_comparator pbias_s  dc 0 ac 0

Isplit_reference   vdd_bias   iref_s    10n
Rsplit_reference   vdd_bias   iref_s    1G
Csplit_reference   iref_s     0         1p

Rsplit_source      source_s   0         50
Csplit_series      source_s   rfin_s    {match_c}
Lsplit_shunt       rfin_s     0         {match_l}
Rsplit_loss        rfin_s     0         {match_loss}

Xsplit_bias        vdd_bias        0 en iref_s pbias_s vref_s                          bias
Xsplit_ota         vdd_ota         0 rep_s vref_s vg_s pbias_ota                       ota
Xsplit_core        vdd_core        0 rfin_s vg_s rep_s act_s vref_s pbias_core outp_s outn_s core
Xsplit_dac         vdd_dac         0 outp_s outn_s code4 code3 code2 code1 code0 pbias_dac dac
Xsplit_comparator  vdd_comparator  0 outp_s outn_s en wake_s pbias_comparator          comparator

Csplit_pbias       pbias_s    0  30f
Csplit_vref        vref_s     0  15f
Csplit_vg          vg_s       0  5f
Csplit_rep         rep_s      0  5f
Csplit_outp        outp_s     0  10f
Csplit_outn        outn_s     0  10f
Csplit_wake        wake_s     0  30f

.control
ac dec 20 1k 10meg
let difference = v(xdut.outp) - v(xdut.outn)
meas ac supply_gain find vdb(difference) at=100k
echo "gain_db = $&supply_gain"

* ------------------------------------------------------------------------------
* Ripple into one block at a time
* ------------------------------------------------------------------------------

* Printed to find the dominant asymmetry. For the bias block the other
* blocks' pbias sources take the injection back out, so its figure holds
* what pbias and vref do apart from the rail. The five gains then add as
* phasors to about the whole.
alter vsupply ac = 0
alter vsplit_bias ac = 1
foreach fed ota core dac comparator
  alter vpbias_$fed ac = -1
end
ac lin 1 100k 100k
let difference = v(outp_s) - v(outn_s)
let block_gain = vdb(difference)
echo "gain_bias_db = $&block_gain"
alter vsplit_bias ac = 0
foreach fed ota core dac comparator
  alter vpbias_$fed ac = 0
end

foreach block ota core dac comparator
  alter vsplit_$block ac = 1
  alter vpbias_$block ac = 1
  ac lin 1 100k 100k
  let difference = v(outp_s) - v(outn_s)
  let block_gain = vdb(difference)
  echo "gain_{$block}_db = $&block_gain"
  alter vsplit_$block ac = 0
  alter vpbias_$block ac = 0
end
.endc
.end
