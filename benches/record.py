# ==============================================================================
# record.py           2,000-bit records and search rules through the model
# ==============================================================================

import os
import sys

import numpy as np

import chain_fit as fit
import record_measure as measure

# ------------------------------------------------------------------------------
# Conditions
# ------------------------------------------------------------------------------

# Short carrier segments, whose settled steps are extrapolated from the
# leg's own exponential approach. The extrapolation reads about 10% over
# the level the leg holds after 5 us, because the bias loop pulls the leg
# back slowly once the fast rise is over.
SEGMENTS = [(0.5, 2.7, 25), (6.0, 8.2, 40)]
STOP_US  = 8.5

BITS              = 2000
BIT_US            = 10.0
SAMPLE_US         = 9.5
MCU_AFTER_RISE_US = 8.5
RECORD_START      = 100.0
RECORD_SEED       = 2000
TRACE_EVERY       = 10

INTERFERER_MV     = 5.0
INTERFERER_KHZ    = 50.0
INTERFERER_LEVELS = [0.0, 8.0, 10.0, 12.0, 14.0, 16.0, 20.0]

PRESET_US = 5.0
STEP_US   = 10.0

# cal after the settle count, and time for the longest search
SEARCH_US      = 400.0
SEARCH_STOP_US = 45000.0

# search trial clock and repeats
CLOCK_US = 1e6 / 32768
TRIALS   = 100
REPEATS  = 32

# Untrimmed offset of the 30 samples at the filter output.
OFFSET_SIGMA_MV = 8.6
SEARCH_HOT_C    = 70.0
COOLED_C        = [50.0, 0.0]


def block_figures(folder):
    blocks, seconds = {}, 0.0
    for run in [fit.filter_run, fit.dac_run, fit.comparator_run, fit.noise_run, fit.ripple_run, fit.leg_pole_run]:
        values, cpu = run(folder, ramp_ms=1.0) if run is fit.filter_run else run(folder)
        blocks.update(values)
        seconds += cpu

    values, (time_us, leg_mv, _), cpu = fit.carrier_run(folder, SEGMENTS, STOP_US)
    blocks.update(values)
    seconds += cpu
    (low_start, low_stop, _), (high_start, high_stop, _) = SEGMENTS
    rest = fit.window_mean(time_us, leg_mv, low_start, 0.2)
    low, _ = fit.settle(time_us, leg_mv, low_stop, 1.0)
    high, _ = fit.settle(time_us, leg_mv, high_stop, 1.0)
    blocks["step25_mv"] = low - rest
    blocks["step40_mv"] = high - rest
    blocks["leg_rise_us"] = fit.rise_time(time_us, leg_mv, high_start, high_stop, rest, high)
    for name in ["leg_rise_us", "leg_fall_us"]:
        if not 0.05 < blocks[name] < 20:
            raise ValueError(f"{name} of {blocks[name]} us is no first-order time constant")
    return blocks, seconds


class Model:
    """The fitted model of one corner, run with changed entries."""

    def __init__(self, binary, folder, values):
        self.binary, self.folder, self.values = binary, folder, dict(values)
        self.count = 0
        os.makedirs(folder, exist_ok=True)

    def run(self, rows, stop_us, seed=1, trace_every=0, extra=(), **changes):
        values = dict(self.values, **changes)
        self.count += 1
        name = f"run{self.count:02d}"
        parameters = os.path.join(self.folder, name + ".params")
        fit.parameter_file(parameters, values)
        return fit.run_model(self.binary, parameters, rows, stop_us, self.folder, name,
                             seed=seed, trace_every=trace_every, extra=extra)

    def search(self, seed=1, **changes):
        """Code that threshold_search picks beside the model, RF off."""
        self.run([(0.0, 0, 0, 16, 1)], SEARCH_STOP_US, seed=seed, extra=[f"+search_us={SEARCH_US}"], **changes)
        code, fail, at = fit.search_result(self.folder, f"run{self.count:02d}")
        if fail:
            raise ValueError("threshold_search raised fail")
        return code, at

    def staircase(self, **changes):
        """Lowest quiet code of the benches' staircase, RF off."""
        rows = [(0.0, 0, 0, 0, 1)]
        rows += [(PRESET_US + code * STEP_US, 0, 0, code, 1) for code in range(32)]
        edges, _ = self.run(rows, PRESET_US + 32 * STEP_US + 1, **changes)
        return measure.staircase_code(edges, PRESET_US, STEP_US)

    # thresholds and levels, the model's own scaling with temperature
    def ratio(self, celsius):
        return (celsius + 273.15) / (self.values["fit_temperature_c"] + 273.15)

    def release(self, celsius):
        trip, release = self.values["trip_mv"], self.values["release_mv"]
        return 0.5 * (trip + release) - 0.5 * (trip - release) * self.ratio(celsius)

    def level(self, code, celsius, offset):
        middle = self.values["dac_mv_16"]
        shift = self.values["ripple_shift_mv"] if self.values["ripple_on"] else 0.0
        return middle + (self.values[f"dac_mv_{code}"] - middle) * self.ratio(celsius) + offset + shift


def record_rows(bits, carrier_mv, interferer_mv, code, keyed=None):
    """Stimulus of a record, the interferer on from its start or keyed by bits."""
    rows = [(0.0, 0, 0, code, 1)]
    level = None
    for index, bit in enumerate(bits):
        peak = carrier_mv if bit else 0
        other = interferer_mv if keyed is None or keyed[index] else 0
        if (peak, other) != level:
            rows.append((RECORD_START + index * BIT_US, peak, other, code, 1))
            level = (peak, other)
    return rows


def sampled(trace, bits):
    """Filter output at each bit's sample time."""
    times = RECORD_START + BIT_US * np.arange(len(bits)) + SAMPLE_US
    return np.interp(times, trace[:, 0], trace[:, 1])


def main():
    env = fit.environment()
    folder = env["SIGNOFF_DIR"]
    temperature_c = float(env["SIGNOFF_TEMP"])
    binary = fit.model_binary()

    blocks, seconds = block_figures(folder)
    values = fit.fit(blocks, temperature_c)
    values["interferer_on"] = 1
    values["interferer_offset_khz"] = INTERFERER_KHZ
    model = Model(binary, os.path.join(folder, "model"), values)
    for name in ["vd0_ut", "noise_vd0_ut", "step25_mv", "step40_mv", "fit_miss25_pct", "leg_rise_us", "leg_fall_us",
                 "cutoff_khz", "quality"]:
        fit.print_figure(name, blocks[name])

    # ------------------------------------------------------------------------------
    # Code as the benches take it
    # ------------------------------------------------------------------------------

    # The benches' staircase is noiseless, and so is this one, because with
    # noise a release can come one code early and hold.
    lowest = model.staircase(noise_on=0, interferer_on=0)
    if lowest is None:
        raise ValueError("no quiet code in the staircase")
    fit.print_figure("stair_code", lowest)

    # The records take the code that threshold_search finds beside the
    # model with noise and ripple on, as the chip does.
    code, search_done = model.search(interferer_on=0)
    fit.print_figure("code", code)
    fit.print_figure("search_done_us", search_done - SEARCH_US)
    fit.print_figure("release_margin_mv", model.release(temperature_c) - model.level(code, temperature_c, 0.0))

    # ------------------------------------------------------------------------------
    # Records
    # ------------------------------------------------------------------------------

    bits = np.random.RandomState(RECORD_SEED).randint(0, 2, BITS)
    stop = RECORD_START + BITS * BIT_US + BIT_US
    for label, peak in [("40", 40.0), ("25", 25.0)]:
        edges, trace = model.run(record_rows(bits, peak, INTERFERER_MV, code), stop, seed=1, trace_every=TRACE_EVERY)
        levels = sampled(trace, bits)
        fit.print_figure(f"bit_errors_{label}", measure.bit_errors(edges, bits, RECORD_START, BIT_US, SAMPLE_US))
        fit.print_figure(f"mcu_errors_{label}", measure.mcu_errors(edges, bits, RECORD_START, BIT_US, MCU_AFTER_RISE_US))
        fit.print_figure(f"false_wakes_{label}", measure.false_wakes(edges, bits, RECORD_START, BIT_US))
        fit.print_figure(f"one_low_mv_{label}", float(np.min(levels[bits == 1])))
        fit.print_figure(f"zero_high_mv_{label}", float(np.max(levels[bits == 0])))

    # With RF off the interferer is a second transmitter keyed by its own
    # bits, so each of its bursts can wake the receiver.
    zeros = np.zeros(BITS, dtype=int)
    keyed = np.random.RandomState(RECORD_SEED + 1).randint(0, 2, BITS)
    curve = []
    for level in INTERFERER_LEVELS:
        edges, trace = model.run(record_rows(zeros, 0.0, level, code, keyed), stop, seed=2, trace_every=TRACE_EVERY)
        wakes = measure.false_wakes(edges, zeros, RECORD_START, BIT_US)
        peak = float(np.max(trace[trace[:, 0] > RECORD_START, 1]))
        curve.append((level, wakes, peak))
    edges, trace = model.run(record_rows(zeros, 0.0, INTERFERER_MV, code, keyed), stop, seed=1,
                             trace_every=TRACE_EVERY)
    fit.print_figure("false_wakes_off", measure.false_wakes(edges, zeros, RECORD_START, BIT_US))
    fit.print_figure("peak_off_mv", float(np.max(trace[trace[:, 0] > RECORD_START, 1])))
    with open(os.path.join(folder, "false_wakes.csv"), "w") as handle:
        handle.write("# false wakes in 2,000 RF-off bits against a keyed interferer's level, written by benches/record.py\n")
        handle.write(f"# corner {env['SIGNOFF_CORNER']}, code {code}, offset {INTERFERER_KHZ} kHz\n")
        handle.write("interferer_mv,false_wakes,peak_mv\n")
        for level, wakes, peak in curve:
            handle.write(f"{level},{wakes},{peak:.4f}\n")
    for level, wakes, peak in curve:
        tag = f"{level:g}".replace(".", "p")
        fit.print_figure(f"false_wakes_at_{tag}mv", wakes)
        fit.print_figure(f"peak_at_{tag}mv", peak)

    # ------------------------------------------------------------------------------
    # Search over temperature
    # ------------------------------------------------------------------------------

    # A 3 sigma offset lies outside the trim range, so the offset is reduced
    # to the largest that the hot search still trims, with 29 as the lowest
    # quiet code. That is the worst code the search hands over.
    offset = 3 * OFFSET_SIGMA_MV
    hot = dict(temperature_c=SEARCH_HOT_C, noise_on=0, interferer_on=0)
    found = model.staircase(offset_mv=offset, **hot)
    fit.print_figure("offset_3sigma_code", -1 if found is None else found)
    if found is None or found > 29:
        step = (model.values["dac_mv_0"] - model.values["dac_mv_31"]) / 31 * model.ratio(SEARCH_HOT_C)
        offset = model.release(SEARCH_HOT_C) - model.level(29, SEARCH_HOT_C, 0.0) - 0.25 * step
        found = model.staircase(offset_mv=offset, **hot)
    if found is None:
        raise ValueError("the hot search finds no quiet code")
    hot_code = min(31, found + 2)
    fit.print_figure("offset_used_mv", offset)
    fit.print_figure("hot_code", hot_code)
    fit.print_figure("margin_hot_mv", model.release(SEARCH_HOT_C) - model.level(hot_code, SEARCH_HOT_C, offset))
    for cooled in COOLED_C:
        tag = f"{int(SEARCH_HOT_C - cooled)}"
        rows = [(0.0, 0, 0, hot_code, 1)]
        _, trace = model.run(rows, 200.0, trace_every=TRACE_EVERY, temperature_c=cooled, offset_mv=offset,
                             noise_on=0, interferer_on=0)
        settled = float(np.mean(trace[trace[:, 0] > 150.0, 1]))
        fit.print_figure(f"margin_cooled_{tag}_mv", model.release(cooled) - settled)
        edges, _ = model.run(record_rows(zeros, 0.0, 0.0, hot_code), stop, seed=3, temperature_c=cooled,
                             offset_mv=offset, interferer_on=0)
        fit.print_figure(f"false_wakes_cooled_{tag}", measure.false_wakes(edges, zeros, RECORD_START, BIT_US))

    # ------------------------------------------------------------------------------
    # Search trials with noise
    # ------------------------------------------------------------------------------

    quiet_code = model.staircase(noise_on=0, interferer_on=0)
    misjudged = {}
    for label, trial in [("below", quiet_code - 1), ("at", quiet_code)]:
        rows, starts = [], []
        for index in range(TRIALS):
            begin = 10.0 + index * 7 * CLOCK_US
            starts.append(begin)
            rows += [(begin, 0, 0, 0, 1), (begin + CLOCK_US, 0, 0, max(trial - 3, 0), 1),
                     (begin + 2 * CLOCK_US, 0, 0, trial, 1)]
        edges, _ = model.run(rows, starts[-1] + 7 * CLOCK_US, seed=4, interferer_on=0)
        quiet = [measure.trial_quiet(edges, begin, CLOCK_US) for begin in starts]
        wrong = sum(quiet) if label == "below" else TRIALS - sum(quiet)
        misjudged[label] = wrong / TRIALS
        fit.print_figure(f"misjudged_{label}_pct", 100 * misjudged[label])
    fit.print_figure("quiet_code_noiseless", quiet_code)
    fit.print_figure("misjudged_below_repeated_pct", 100 * misjudged["below"] ** REPEATS)
    fit.print_figure("misjudged_at_repeated_pct", 100 * (1 - (1 - misjudged["at"]) ** REPEATS))

    fit.print_figure("model_runs", model.count)
    fit.print_figure("simulation_minutes", seconds / 60)
    fit.print_figure("cpu_minutes", fit.cpu_minutes())


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as error:
        print(f"record bench: {error}", file=sys.stderr)
        sys.exit(1)
