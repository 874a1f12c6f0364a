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
| code[4:0] | input | threshold DAC code, 1.5 mV a code at the filter output at tt, 16 is balanced |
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

At tt the DAC spans -24 to +22.5 mV at the filter output. With 5 mV of
hysteresis it covers RF-off offsets from -21.5 to +17 mV at tt with the full
two-code margin, because code 0 must still raise wake and the lowest quiet
code must be 29 or less to leave room for the margin. Up to about +20 mV the
search still ends at code 31, with less margin. The step, and with it the
span and the covered offsets, shrinks when cold and grows when hot.

## 3 Results

The core (both detector legs, the gate network and the filter) is drawn by
layout/core.tcl from the kit's Magic generators. Its configuration
signoff/core.toml checks DRC, LVS and extraction and holds the filter
cutoff on the core alone, and it ends SIGNOFF PASS. Every receiver bench that
instantiates the core simulates its extraction, with parallel fingers merged
by layout/merge_fingers.py, and the other blocks from their schematics.

The real-number model of the chain (model/, `make model`) runs in Icarus
Verilog and Verilator with identical records. Its parameters come from
block runs that the model and record benches make at their own corner
through the extracted core. The model bench compares the model with a
transistor run of the extracted core with its bias and OTA on the 40 mV
step (model_step). It also prints the detector figures (detector_drain,
detector_step) from that transistor run, and benches/detector.sp stays a
`make detector` target. Every figure of the record bench (record.*) and
doc/false_wakes.png comes from the model. These are 2,000-bit records with
ripple, noise from .noise and an interferer, at the code that
threshold_search finds beside the model.

The table below holds every row of signoff/saswur.toml at the corners it
names, with the source of each figure. It was written by
benches/results_table.py from one `.ci/run` of commit 8c2dea7 on a clean
clone with an empty HOME, on an 8-core machine. It ended SIGNOFF PASS for
the core and for the receiver. Every row is met or printed, and the four
planted faults are caught. The project's own open items, which no row
judges, are in signoff/pending. The datasheet gives the same results with
the margins.

| Row | Limit | Unit | tt | ss_cold | ff_hot | Source | Status |
|---|---|---|---|---|---|---|---|
| function_typical | at most 0 |  | 0 |  |  | extracted core, other blocks schematic | met |
| decode_40mv | at most 0 |  | 0 | 0 | 0 | extracted core, other blocks schematic | met |
| decode_25mv | at most 0 |  | 0 |  |  | extracted core, other blocks schematic | printed |
| quiet_rf_off | at most 0 |  | 0 | 0 | 0 | extracted core, other blocks schematic | met |
| startup | at most 200 | us |  | 109.8 |  | extracted core, other blocks schematic | met |
| supply_gain | at most -36 | dB | -45.33 | -46.59 | -45.84 | extracted core, other blocks schematic | met |
| cutoff | at least 49, at most 91 | kHz | 81.25 | 80.16 | 80.98 | extracted core, other blocks schematic | met |
| offset_trimmed | at least -1.5, at most 1.5 | mV | -0.7365 to 0.6457 (30 samples) |  |  | schematic | met |
| power | at most 0.7 | uW | 0.6942 |  |  | extracted core, other blocks schematic | met |
| model_step | at least -15, at most 15 | % | -2.039 | -1.714 | -1.531 | model against extracted core | met |
| bias_loop_margin | at least 45 | deg | 83.19 | 82.83 | 83.92 | extracted core, other blocks schematic | met |
| cm_loop_margin | at least 45 | deg | 63.83 | 65.1 | 63.74 | extracted core, other blocks schematic | met |
| logic_bench | at most 0 |  | 0 |  |  | RTL | met |
| logic_reset | at most 0 |  | 0 |  |  | RTL | met |
| flow_violations | at most 0 |  | 0 |  |  | routed logic | met |
| flow_setup | at least 0 | ns | 9.25 |  |  | routed logic | met |
| flow_hold | at least 0 | ns | 0.1297 |  |  | routed logic | met |
| supply_gain_stretch | at most -46 | dB | -45.33 | -46.59 | -45.84 | extracted core, other blocks schematic | printed |
| offset_untrimmed | printed | mV | -19.77 to 15.14 (30 samples) |  |  | schematic | printed |
| decode_mcu_sampling | at most 0 |  | 0 | 0 | 0 | extracted core, other blocks schematic | met |
| preset_sets_wake | at least 1 |  | 1 | 1 | 1 | extracted core, other blocks schematic | met |
| quiet_code_in_range | at most 29 |  | 18 | 18 | 18 | extracted core, other blocks schematic | met |
| release_margin | at least 0 | mV | 1.919 | 1.883 | 3.528 | extracted core, other blocks schematic | met |
| decode_rise | printed | us | 2.745 | 2.576 | 3.174 | extracted core, other blocks schematic | printed |
| decode_fall | printed | us | 7.343 | 8.308 | 5.95 | extracted core, other blocks schematic | printed |
| startup_ready | printed | us |  | 109.8 |  | extracted core, other blocks schematic | printed |
| comparator_edges | at least 1, at most 1 |  | 1 | 1 | 1 | schematic | met |
| detector_drain | printed | U_T | 1.525 | 1.564 | 1.509 | model against extracted core | printed |
| detector_step | printed | mV | 18.34 | 19.73 | 16.56 | model against extracted core | printed |
| filter_q | printed |  | 0.6959 | 0.7029 | 0.6896 | extracted core, other blocks schematic | printed |
| filter_compression | printed | % | 1.66 | 1.481 | 1.412 | extracted core, other blocks schematic | printed |
| offset_hysteresis | printed | mV | 4.827 to 6.306 (30 samples) |  |  | schematic | printed |
| record_40mv | at most 0 |  | 0 | 0 | 0 | model | met |
| record_mcu_40mv | printed |  | 0 | 0 | 0 | model | printed |
| search_cooled_20c | at least 0 | mV | 2.423 | 2.37 | 2.604 | model | met |
| record_false_wakes_40mv | printed |  | 0 | 0 | 0 | model | printed |
| record_25mv | printed |  | 0 | 0 | 0 | model | printed |
| record_false_wakes_25mv | printed |  | 0 | 0 | 0 | model | printed |
| record_false_wakes_off | printed |  | 0 | 0 | 0 | model | printed |
| search_cooled_70c | printed | mV | -0.9119 | -0.9595 | -1.046 | model | printed |
| search_single_trial_below | printed | % | 31 | 49 | 61 | model | printed |
| search_single_trial_at | printed | % | 0 | 0 | 0 | model | printed |

The decode timing comes from a carrier grid that reads the detector step low
and the fall early (carrier-grid in signoff/pending, doc/design_failures.rst
section 9), which the model's later releases reflect. Runs outside CI are in
doc/design_review.rst sections 5 and 6 and doc/crossings.rst. The CPU time of
each bench is in doc/run_times.rst.

## 4 Use

Two commands set up a fresh machine. The first runs the receiver decoding
0110 at 40 mV at the typical corner, from the code staircase to the decode
window, and writes build/demo/decode.png with the RF envelope, the filter
output and wake. It takes about 24 CPU minutes, most of them in the 20 us of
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
