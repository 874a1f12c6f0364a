# saswur

saswur is the baseband of a 915 MHz on-off-keyed wake-up receiver for a
low-power microcontroller, on IHP SG13G2 sg13_lv devices. It listens at
100 kb/s and drives one wake line from the MCU's 1.2 V core rail. A
subthreshold common-source detector rectifies the carrier, and a matched
replica detector, biased by the same loop but without RF, forms the second
leg of a pseudo-differential path, so supply ripple from the CPU reaches the
comparator as common mode. A fully differential gm-C low-pass removes the
carrier residue and the ripple, and a hysteretic comparator slices the result
against a threshold that a 5-bit current DAC sets at the filter output.

## 1 Block diagram

The signal path is shown below. The core is the detector pair, the gate
network and the filter.

```
            board              core                                          comparator
 50 ohm --Cs--+--[rfin]--Cin--+--Rb--+                                   +---------------+
 source       |               |      |                                   | hysteretic,   |
             Lp (Q 25)     active    vg        act -->+-------------+ outp| cross-coupled |--> wake
              |            detector  |                | gm-C biquad |---->| load, Schmitt |
             gnd                     |        rep  -->| with CMFB   | outn| output        |
                        Cr --+--Rb---+                +-------------+---->+---------------+
                             |                                 ^
                        replica detector                       |
                     +-----------------+              +--------+--------+
       iref -->------| bias, 5T OTA    |<-- rep, vref |  5-bit DAC      |<-- code[4:0] -- threshold_search
       en   -->------+-----------------+              +-----------------+    (clk, rst_n, en, cal, wake;
                                                                               done, fail)
```

The datasheet, doc/datasheet.rst, describes operation, every result at every
corner with its source, the curves, the margins and what moved from the
0.13 um original.

## 2 Pins

The analog top cell saswur_analog (spice/saswur_analog.spice) has the pins
listed below.

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V core rail, shared with the CPU |
| en | input | enable, 1.2 V logic. Low is sleep with every bias current off and wake held low |
| iref | input | 10 nA reference current, sourced into the pin |
| rfin | input | RF input, DC-blocked on chip. The board returns its shunt inductor to ground |
| code[4:0] | input | threshold DAC code, 1.5 mV a code at the filter output, 16 is balanced |
| wake | output | comparator output, CMOS, for an MCU input |

The threshold search logic threshold_search (rtl/threshold_search.sv) drives
code[4:0] and has the further pins listed below.

| Pin | Direction | Description |
|---|---|---|
| clk | input | 32.768 kHz clock |
| rst_n | input | asynchronous reset, active low |
| cal | input | start of a search on its rising edge, at least 8 clocks after en rises |
| done | output | search finished, code valid while fail is low |
| fail | output | no quiet code in range, or code 0 does not raise wake |

wake follows the envelope with a delay. An MCU should sample it 8.5 us after
its first rising edge and every 10 us after that. Sampling half a bit after the
rising edge reads a late release as a 1. A threshold code found at one die
temperature keeps at least one code of its two-code margin over about 20 C of
change, because the DAC step follows U_T and the comparator offset does not. The code search must
be repeated after a larger change.

The DAC spans -24 to +22.5 mV at the filter output. With 5 mV of hysteresis
it covers RF-off offsets from -21.5 to +17 mV with the full two-code margin,
because code 0 must still raise wake and the lowest quiet code must be 29 or
less to leave room for the margin. Up to about +20 mV the search still ends
at code 31, with less margin.

## 3 Results

The core (both detector legs, the gate network and the filter) is drawn by
layout/core.tcl from the kit's Magic generators. Its configuration
signoff/core.toml checks DRC, LVS and extraction and holds the filter
cutoff on the core alone, and it ends SIGNOFF PASS. Every receiver bench that
instantiates the core simulates its extraction, with parallel fingers merged
by layout/merge_fingers.py. The other blocks are simulated from their
schematics. The Source column says which. The real-number model, the logic
and its flow are not built yet, and their rows stand in signoff/pending.

The table below holds every row of signoff/saswur.toml at the corners it
names. The figures come from one `.ci/run` on a clean clone with an empty
HOME, which ran the whole sign-off on an 8-core machine. Two benches were
re-run with `signoff sim` after a fix to the bench alone. The offset bench
lost one of its 30 samples in that run to a time step too small at the
comparator's snap, and its rows come from the 30 samples run after its
current tolerance was relaxed. The detector bench probed an internal name of
the core that the extraction does not keep, and its rows come from a run at
tt after the fix.

| Row | Figure | Limit | tt | ss_cold | ff_hot | Source |
| --- | --- | --- | --- | --- | --- | --- |
| function_typical | decode.bit_errors | at most 0 | 0 |  |  | extracted core |
| decode_40mv | decode.bit_errors | at most 0 | 0 | 0 | 0 | extracted core |
| quiet_rf_off | quiet.transitions | at most 0 | 0 | 0 | 0 | extracted core |
| supply_gain | supply.gain_db | at most -36 dB | -55.0 | -58.1 | -59.1 | extracted core |
| cutoff | filter.cutoff_khz | at least 49 and at most 91 kHz | 81.4 | 80.4 | 81.1 | extracted core |
| offset_trimmed | offset.trimmed_mv | at least -1.5 and at most 1.5 mV | -0.68 to +0.74 (30 samples) |  |  | schematic, offset re-run |
| power | power.total_uw | at most 0.7 uW | 0.694 |  |  | extracted core |
| model_step | model.step_error_pct | at most 15 % |  |  |  | not built |
| bias_loop_margin | stability.bias_pm_deg | at least 45 deg | 83.5 | 83.4 | 83.9 | schematic |
| cm_loop_margin | stability.cm_pm_deg | at least 45 deg | 64.4 | 65.7 | 64.3 | schematic |
| startup | startup.quiet_us | at most 200 us |  | 111.6 |  | extracted core |
| logic_bench | logic.failures | at most 0 |  |  |  | not built |
| logic_reset | logic.unknown_outputs | at most 0 |  |  |  | not built |
| flow_violations | flow.violations | at most 0 |  |  |  | not built |
| flow_setup | flow.setup_slack_ns | at least 0 ns |  |  |  | not built |
| flow_hold | flow.hold_slack_ns | at least 0 ns |  |  |  | not built |
| decode_25mv | decode.bit_errors | at most 0 (stretch) | 0 |  |  | extracted core |
| supply_gain_stretch | supply.gain_db | at most -46 dB (stretch) | -55.0 | -58.1 | -59.1 | extracted core |
| offset_untrimmed | offset.untrimmed_mv | printed (stretch) | -14.8 to +18.6 (30 samples) |  |  | schematic, offset re-run |
| decode_mcu_sampling | decode.mcu_errors | at most 0 | 0 | 0 | 0 | extracted core |
| preset_sets_wake | decode.preset_high | at least 1 | 1 | 1 | 1 | extracted core |
| quiet_code_in_range | decode.stair_code | at most 29 | 18 | 18 | 18 | extracted core |
| release_margin | decode.release_mv | at least 0 mV | 2.08 | 1.86 | 3.49 | extracted core |
| decode_rise | decode.rise_us | printed (stretch) | 2.74 | 2.61 | 3.16 | extracted core |
| decode_fall | decode.fall_us | printed (stretch) | 7.22 | 8.02 | 5.91 | extracted core |
| startup_ready | startup.ready_us | printed (stretch) |  | 111.6 |  | extracted core |
| comparator_edges | comparator.edges_per_crossing | at least 1 and at most 1 | 1 | 1 | 1 | schematic |
| detector_drain | detector.vd0_ut | printed (stretch) | 1.51 |  |  | extracted core, detector re-run |
| detector_step | detector.step40_mv | printed (stretch) | 21.4 |  |  | extracted core, detector re-run |
| filter_q | filter.q | printed (stretch) | 0.697 | 0.704 | 0.691 | extracted core |
| filter_compression | filter.compression_pct | printed (stretch) | 1.65 | 1.47 | 1.51 | extracted core |
| offset_hysteresis | offset.hysteresis_mv | printed (stretch) | 5.03 to 6.45 (30 samples) |  |  | schematic, offset re-run |

The comparator's own bench (schematic) gives the figures below, from the same
CI run.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| comparator.hysteresis_mv | 5.5 | 4.8 | 5.8 |
| comparator.release_delay_us (8 mV/us) | 0.345 | 0.387 | 0.308 |
| comparator.release_delay_slow_us (4 mV/us) | 0.420 | 0.476 | 0.363 |

The 30 mismatch samples trim at codes 3 to 26. The decode timing comes from
a carrier grid that reads the detector step low and the fall early
(carrier-grid in signoff/pending, doc/design_failures.rst section 9).
Runs outside CI (crossings, a longer staircase step, start-up after sleep and
with a burst) are in doc/design_review.rst section 5 and doc/crossings.rst.
The CPU time of each bench is in doc/run_times.rst.

The real-number model of the chain (model/, `make model`) runs in Icarus
Verilog and Verilator with identical records. Its parameters come from
block runs that the model and record benches make at their own corner
through the extracted core. The model bench compares the model with the
transistors on the 40 mV step, 5 us into the carrier, and printed
step_error_pct of -1.6, -1.1 and -1.5% at tt, ss_cold and ff_hot. The
detector rows detector_drain and detector_step are now printed by that
bench (model.vd0_ut, model.step40_mv), and benches/detector.sp stays a
`make detector` target. Every figure of the record bench (record.*) and
doc/false_wakes.png comes from the model. These are 2,000-bit records with
ripple, noise from .noise and an interferer, at the code that
threshold_search finds beside the model.

## 4 Use

Two commands set up a fresh machine. The first runs the receiver decoding
0110 at 40 mV at the typical corner, from the code staircase to the decode
window, and writes build/demo/decode.png with the RF envelope, the filter
output and wake. It takes about 21 CPU minutes, most of them in the 20 us of
915 MHz carrier. The second runs what CI runs: the measurement tests and the
whole sign-off.

```
make demo
make test
```

Both need ngspice, xschem, Magic, the IHP SG13G2 kit under $PDK_ROOT (default
/opt/pdk), Icarus Verilog, Verilator, Yosys, OpenROAD with OpenSTA and the
OpenROAD flow scripts under $FLOW_HOME, and Python 3 with NumPy, pytest,
Matplotlib and KLayout's module. .ci/run checks for the tools, installs the
Python packages and calls `make test`, which also builds the model, the
logic simulations and the routed logic.

## 5 Sign-off

The project's sign-off is `signoff`, a tool that this project needs and
does not ship. `signoff run signoff/saswur.toml` runs every bench at the
corners tt (1.2 V, 27 C), ss_cold (1.08 V, 0 C) and ff_hot (1.32 V, 70 C),
with 30 fixed-seed mismatch samples where a row asks for them, and holds each
figure to the specification's limits in signoff/saswur.limits.toml. Only a run
whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the list of open items, signoff/pending, which
CI prints. That list also holds every part of the design that is not built
yet.

## 6 Files

The repository is laid out as follows.

| Folder | Content |
|---|---|
| xschem | leaf schematics and symbols, with an xschemrc |
| spice | core.spice, filter.spice and the analog top with its wire loads |
| benches | ngspice decks, the shared bench conditions and the waveform measurements |
| layout | Magic script of the core, GDS finishing, finger merging, layout picture |
| model | real-number SystemVerilog model of the chain and its parameter files |
| rtl | threshold_search |
| tb | logic bench around the model and the Icarus reset test |
| flow | OpenROAD flow settings and constraints of threshold_search |
| signoff | limits, configurations and the open items |
| tests | measurement tests and their cases |
| doc | datasheet, design review, design failure notes, run times and plots |
