# ==============================================================================
# model.py            chain model against the extracted 40 mV step
# ==============================================================================

import os
import sys

import chain_fit as fit

# ------------------------------------------------------------------------------
# Carrier schedule
# ------------------------------------------------------------------------------

# 25 mV long enough to fit its settled step, a recovery without carrier,
# then the 40 mV step that the filter output is compared on.
LOW_START,  LOW_STOP  = 0.5, 2.5
HIGH_START, HIGH_STOP = 10.0, 15.0
STOP_US               = 15.5
SEGMENTS              = [(LOW_START, LOW_STOP, 25), (HIGH_START, HIGH_STOP, 40)]

WINDOW_US = 0.2

# The model starts with its integrators empty, where the transistors start
# from their operating point, so it runs this long before the schedule.
MODEL_LEAD_US = 50.0


def step_rows(code):
    rows = [(LOW_START, 25, 0, code, 1), (LOW_STOP, 0, 0, code, 1),
            (HIGH_START, 40, 0, code, 1), (HIGH_STOP, 0, 0, code, 1)]
    return [(0.0, 0, 0, code, 1)] + [(MODEL_LEAD_US + start, *rest) for start, *rest in rows]


def output_step(time_us, output_mv):
    """Filter output at the end of the 40 mV carrier above its rest.

    The rest is taken before the 25 mV segment, because that segment's
    tail is still a few percent of the step when the 40 mV one begins.
    """
    before = fit.window_mean(time_us, output_mv, LOW_START, 0.4)
    return fit.window_mean(time_us, output_mv, HIGH_STOP, WINDOW_US) - before


def block_figures(folder, temperature_c):
    """Every block run of the fit, with the CPU seconds they took."""
    blocks, seconds = {}, 0.0
    for run in [fit.filter_run, fit.bare_filter_run, fit.dac_run, fit.comparator_run, fit.noise_run,
                fit.ripple_run, fit.leg_pole_run]:
        values, cpu = run(folder)
        blocks.update(values)
        seconds += cpu

    values, (time_us, leg_mv, output_mv), cpu = fit.carrier_run(folder, SEGMENTS, STOP_US)
    blocks.update(values)
    seconds += cpu

    # The 25 mV level is extrapolated, the 40 mV one has settled.
    rest = fit.window_mean(time_us, leg_mv, LOW_START, WINDOW_US)
    low, _ = fit.settle(time_us, leg_mv, LOW_STOP, 1.0)
    high = fit.window_mean(time_us, leg_mv, HIGH_STOP, WINDOW_US)
    blocks["step25_mv"]   = low - rest
    blocks["step40_mv"]   = high - rest
    blocks["leg_rise_us"] = fit.rise_time(time_us, leg_mv, HIGH_START, HIGH_STOP, rest, high)
    blocks["chain_step_mv"] = output_step(time_us, output_mv)
    for name in ["leg_rise_us", "leg_fall_us"]:
        if not 0.05 < blocks[name] < 20:
            raise ValueError(f"{name} of {blocks[name]} us is no first-order time constant")
    return blocks, seconds


def main():
    env = fit.environment()
    folder = env["SIGNOFF_DIR"]
    temperature_c = float(env["SIGNOFF_TEMP"])
    binary = fit.model_binary()

    blocks, seconds = block_figures(folder, temperature_c)
    # The transistor step runs without the DAC and the comparator, so the
    # model it is compared with takes the filter of the same circuit.
    values = fit.fit(blocks, temperature_c)
    values["cutoff_khz"] = blocks["bare_cutoff_khz"]
    values["quality"] = blocks["bare_quality"]
    values["gain"] = blocks["bare_gain"]
    values["noise_on"] = 0
    values["ripple_on"] = 0
    parameters = os.path.join(folder, "model.params")
    fit.parameter_file(parameters, values)

    _, trace = fit.run_model(binary, parameters, step_rows(16), MODEL_LEAD_US + STOP_US, folder, "step",
                             trace_every=1)
    model_step = output_step(trace[:, 0] - MODEL_LEAD_US, trace[:, 1])
    chain_step = blocks["chain_step_mv"]

    # ------------------------------------------------------------------------------
    # Figures
    # ------------------------------------------------------------------------------

    for name in ["vd0_ut", "step25_mv", "step40_mv", "fit_miss25_pct", "leg_rise_us", "leg_fall_us", "cutoff_khz",
                 "quality", "gain", "bare_cutoff_khz", "bare_quality", "compression_pct", "trip_mv", "release_mv", "rise_delay_us",
                 "fall_delay_us", "noise_output_mv", "noise_vd0_ut", "ripple_residue_mv", "ripple_shift_mv"]:
        fit.print_figure(name, blocks[name])
    fit.print_figure("slope_factor", values["slope_factor"])
    fit.print_figure("feedthrough", values["feedthrough"])
    fit.print_figure("dac_step_mv", (blocks["dac_mv_0"] - blocks["dac_mv_31"]) / 31)
    fit.print_figure("model_step_mv", model_step)
    fit.print_figure("chain_step_mv", chain_step)
    fit.print_figure("step_error_pct", 100 * (model_step - chain_step) / chain_step)
    fit.print_figure("simulation_minutes", seconds / 60)
    fit.print_figure("cpu_minutes", fit.cpu_minutes())


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
