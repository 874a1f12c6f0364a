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
       iref -->------| bias, 5T OTA    |<-- rep, vref |  5-bit DAC      |<-- code[4:0]
       en   -->------+-----------------+              +-----------------+
```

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

wake follows the envelope with a delay. An MCU should sample it 8.5 us after
its first rising edge and every 10 us after that. Sampling half a bit after the
rising edge reads a late release as a 1. A threshold code found at one die
temperature keeps at least one code of its two-code margin over about 20 C of
change, because the DAC step follows U_T and the comparator offset does not. The code search must
be repeated after a larger change.

The DAC spans -24 to +22.5 mV at the filter output. With 5 mV of hysteresis
it covers RF-off offsets from -21.5 to +17 mV, because code 0 must still raise
wake and the lowest quiet code must be 29 or less to leave room for its
two-code margin.

## 3 Results

The core (both detector legs, the gate network and the filter) is drawn by
layout/core.tcl from the kit's Magic generators. Its configuration
signoff/core.toml checks DRC, LVS and extraction and holds the filter
cutoff on the core alone. Every receiver bench that instantiates the core
simulates its extraction, with parallel fingers merged by
layout/merge_fingers.py. The other blocks are simulated from their
schematics.

The figures below come from single-bench `signoff sim` runs made while the
blocks were repaired. The source column says whether the core was
extracted or schematic.

| Row | Bench figure | Corner | Value | Limit | Source |
|---|---|---|---|---|---|
| cutoff (core alone) | core_filter.cutoff_khz | tt, ss_cold, ff_hot | 83.3, 82.2, 83.2 kHz | 49 to 91 kHz | extracted |
| cutoff (core alone) | core_filter.cutoff_khz | tt, ss_cold, ff_hot | 99.1, 96.7, 100.8 kHz | 49 to 91 kHz | schematic |
| cutoff | filter.cutoff_khz | tt, ss_cold, ff_hot | 99.0, 94.9, 101.6 kHz | 49 to 91 kHz | schematic filter alone |
| supply_gain | supply.gain_db | tt, ss_cold, ff_hot | -35.0, -35.4, -34.0 dB | -36 dB | extracted |
| power | power.total_uw | tt | 0.649 uW | 0.7 uW | extracted, analog only |
| decode_40mv | decode.bit_errors | tt, ss_cold, ff_hot | 0, 0, 0 | 0 | extracted |
| release_margin | decode.release_mv | tt, ss_cold, ff_hot | 1.95, 2.57, 3.15 mV | 0 mV | extracted |
| decode_fall | decode.fall_us | tt, ss_cold, ff_hot | 7.49, 8.21, 6.34 us | printed | extracted |
| startup | startup.quiet_us | ss_cold | 68.8 us | 200 us | extracted |
| comparator_edges | comparator.edges_per_crossing | tt | 1 | 1 | schematic |

The integrating capacitors are sized for the drawn core, whose wiring adds
about 0.3 pF to each integrating node. The schematic filter therefore sits
above 91 kHz, and a filter bench that simulates the schematic filter
without that wiring misses the cutoff row. On the core as drawn before the
supply repair, the smaller capacitors also cost about 1.8 dB of supply
rejection at 100 kHz, so supply_gain missed its row at every corner. Both
are open.

The comparator, rebuilt around a hysteresis current switched from its
output stage, was measured on its own bench. Its figures are listed below.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| comparator.hysteresis_mv | 5.1 | 4.2 | 5.1 |
| comparator.release_delay_us (8 mV/us) | 0.342 | 0.355 | 0.334 |
| comparator.release_delay_slow_us (4 mV/us) | 0.419 | 0.444 | 0.394 |

Over the 30 mismatch samples at tt (offset bench, filter and comparator as
schematic) the hysteresis runs from 4.35 to 7.63 mV and the trimmed offset
from -0.68 to +0.62 mV. The decode rows above come from single runs at
40 mV. The quiet rows on the repaired and drawn receiver come from the CI
run only, and the open items in signoff/pending say which of them are not
met yet. The first cut's results
are in the history of this file. The CPU time of each bench is in
doc/run_times.rst.

## 4 Use

Two commands set up a fresh machine. The first runs the receiver decoding
0110 at 40 mV at the typical corner, from the code staircase to the decode
window, and writes build/demo/decode.png with the RF envelope, the filter
output and wake. It takes about 50 CPU minutes, most of them in the 20 us of
915 MHz carrier. The second runs what CI runs: the measurement tests and the
whole sign-off.

```
make demo
make test
```

Both need ngspice, xschem, Magic, the IHP SG13G2 kit under $PDK_ROOT (default
/opt/pdk) and Python 3 with NumPy, pytest, Matplotlib and KLayout's module.
.ci/run installs the Python packages and calls `make test`.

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
| signoff | limits, configurations and the open items |
| tests | measurement tests and their cases |
| doc | design review, design failure notes and run times |
