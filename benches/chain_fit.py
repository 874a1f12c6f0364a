# ==============================================================================
# chain_fit.py        block runs and fit of the chain model
# ==============================================================================

import math
import os
import re
import resource
import subprocess
import sys
import tomllib

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

BOLTZMANN = 1.380649e-23
CHARGE    = 1.602176634e-19

# Damping and output cells are plain pairs with a linear range of 2 n U_T.
PAIR_SLOPE = 1.3

# The filter bench's compression is put on the input pairs. The feedback
# pair is given four times their range, because its split pair was drawn for the
# full 40 mV output while the inputs see half of it.
FEEDBACK_WIDENING = 4.0

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def thermal_mv(celsius):
    return BOLTZMANN * (celsius + 273.15) / CHARGE * 1e3


# ------------------------------------------------------------------------------
# Simulator
# ------------------------------------------------------------------------------

def environment():
    """Header, netlist, folder and corner that signoff gives a command bench."""
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise RuntimeError("not run by signoff, no " + ", ".join(missing))
    return {name: os.environ[name] for name in names}


def signoff_start():
    """Operating point lines of the sign-off's own set-up."""
    with open(os.path.join(ROOT, "signoff", "saswur.toml"), "rb") as handle:
        lines = tomllib.load(handle).get("spice", {}).get("init")
    if not lines:
        raise RuntimeError("signoff/saswur.toml has no [spice] init")
    return lines


def write_spiceinit(folder):
    """The kit's device libraries, one thread and the sign-off's start."""
    pdk = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
    osdi = os.path.join(pdk, "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for name in ["mosvar", "psp103", "psp103_nqs", "r3_cmc"]:
        lines.append(f"osdi {osdi}/{name}.osdi")
    lines += signoff_start()
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def run_deck(name, body, folder):
    """Runs one deck in its own folder and returns its log."""
    env = environment()
    work = os.path.join(folder, name)
    os.makedirs(work, exist_ok=True)
    deck = os.path.join(work, name + ".sp")
    with open(deck, "w") as handle:
        handle.write(f"* {name} run of the chain fit\n")
        handle.write(f".include {env['SIGNOFF_HEADER']}\n")
        handle.write(f".include {env['SIGNOFF_NETLIST']}\n")
        handle.write(body.replace("$ROOT", ROOT))

    write_spiceinit(work)
    result = subprocess.run(["ngspice", "-b", deck], cwd=work, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(work, name + ".log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0 or re.search(r"^\s*(Error|error):", log, re.M):
        raise RuntimeError(f"{name} run failed, see {work}/{name}.log")
    return log


def figures(log, names):
    """Last value printed as 'name = value' for every name, all required."""
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*({NUMBER})\s*$", log, re.M)
        if not found:
            raise ValueError(f"no figure {name}")
        value = float(found[-1])
        if not math.isfinite(value):
            raise ValueError(f"figure {name} is {value}")
        values[name] = value
    return values


def read_columns(path, count):
    """wrdata table of time and value pairs, as columns time, v1, v2, ..."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 10 or data.shape[1] != 2 * count:
        raise ValueError(f"{path} holds {data.shape} values, not {count} vectors")
    return [data[:, 0]] + [data[:, 2 * k + 1] for k in range(count)]


def cpu_seconds(log):
    return sum(float(value) for value in re.findall(rf"^cpu_seconds = ({NUMBER})", log, re.M))


# ------------------------------------------------------------------------------
# Shared circuit pieces
# ------------------------------------------------------------------------------

SUPPLY = """
Vsupply      supply   0        dc {vdd}
Vripple      vdd      supply   dc 0 PULSE({-ripple / 2} {ripple / 2} 0 1n 1n 30.25n {ripple_period})
Ireference   vdd      iref     10n
Rreference   vdd      iref     1G
Creference   iref     0        1p
Venable      en       0        {vdd}
Xbias        vdd 0 en iref pbias vref                    bias
Xota         vdd 0 rep vref vg pbias                     ota
Xcore        vdd 0 rfin vg rep act vref pbias outp outn  core
.param ripple        = 0
.param ripple_period = 1
"""

# comparator asleep, DAC at the code set by the sources
LOADS = """
Vcode4       code4    0        {vdd}
Vcode3       code3    0        0
Vcode2       code2    0        0
Vcode1       code1    0        0
Vcode0       code0    0        0
Xdac         vdd 0 outp outn code4 code3 code2 code1 code0 pbias dac
Vsleep       sleep    0        0
Xcomparator  vdd 0 outp outn sleep wake pbias comparator
"""

# DAC at code 16 for the operating point, counting up one code a step from
# code 0 in the transient, comparator asleep
STAIRCASE = """
.param stair_step = 15u
.csparam stair_step = {stair_step}
.csparam stair_stop = {32 * stair_step}
""" + "".join(
    f"Vcode{k}       code{k}    0        dc {{{'vdd' if k == 4 else 0}}} PULSE(0 {{vdd}} {{{2 ** k} * stair_step}} 5n 5n "
    f"{{{2 ** k} * stair_step - 5n}} {{{2 ** (k + 1)} * stair_step}})\n"
    for k in range(5)) + """Xdac         vdd 0 outp outn code4 code3 code2 code1 code0 pbias dac
Vsleep       sleep    0        0
Xcomparator  vdd 0 outp outn sleep wake pbias comparator
"""

MATCH = """
.param carrier_hz = 915meg
.param match_l    = 55n
.param match_c    = 0.28p
.param match_loss = {25 * 6.283185307 * carrier_hz * match_l}
Bcarrier     carrier  0        V = v(envelope) * sin(6.283185307 * {carrier_hz} * time)
Vcarrier_ac  emf      carrier  dc 0 ac 1
Rsource      emf      source   50
Cseries      source   rfin     {match_c}
Lshunt       rfin     0        {match_l}
Rshunt_loss  rfin     0        {match_loss}
"""

CPU_LINE = "shell python3 $ROOT/benches/cpu_time.py\n"


def replica_drain(name):
    """Control lines that print the replica drain over U_T as name."""
    return f"""let thermal = 1.380649e-23 * (273.15 + $temp) / 1.602176634e-19
let {name} = v(xcore.xreplica_drain) / thermal
echo "{name} = $&{name}"
"""


# ------------------------------------------------------------------------------
# Block runs
# ------------------------------------------------------------------------------

def ac_response(prefix):
    """Operating point and differential AC response, printed as PREFIXcutoff_khz, gain, quality."""
    return f"""let {prefix}cutoff_khz = 0
let {prefix}gain = 0
let {prefix}quality = 0
optran 0 1 1 100n 1m 0
op
ac dec 40 100 10meg
let response = (v(outp) - v(outn)) / (v(rep) - v(act))
let hmag  = mag(response)
let hnorm = hmag / hmag[0]
let hph   = cph(response) * 180 / pi
meas ac f3db when hnorm=0.70711 fall=1
meas ac f90  when hph=-90 fall=1
meas ac h90  find hnorm at=f90
let {prefix}cutoff_khz = f3db / 1e3
let {prefix}gain = hmag[0]
let {prefix}quality = h90
echo "{prefix}cutoff_khz = $&{prefix}cutoff_khz"
echo "{prefix}gain = $&{prefix}gain"
echo "{prefix}quality = $&{prefix}quality"
"""


def filter_run(folder, ramp_ms=2.0):
    """AC response and DC transfer of the filter at code 16."""

    # The comparator is held latched low by the drive for the operating
    # point, because on its balanced branch its input loading moves the
    # cutoff, and it sleeps through the ramp.
    loads = LOADS.replace("Vsleep       sleep    0        0", "Vsleep       sleep    0        {vdd}")
    body = SUPPLY + loads + ("""
Rboard       rfin     0        50
Vdrive       drive    0        dc 0.5 ac 1 PWL(0 0.5 20u 0.5 {ramp_ms + 0.02}m -6)
Gact         0        act      drive 0  1n
Grep         rep      0        drive 0  1n
.csparam vdd_level = {vdd}
.option method=gear reltol=1e-4
.control
let compression_pct = 0
let gain_small = 0
""" + ac_response("") + """alter vsleep dc = 0
tran 1u {ramp_ms + 0.02}m
let vod = v(outp) - v(outn)
let vin = v(rep) - v(act)
meas tran vo_lo find vod when vin=-1m cross=1
meas tran vo_hi find vod when vin=1m cross=1
meas tran vod_peak max vod
let gain_small = (vo_hi - vo_lo) / 2m

* An output that never reaches 40 mV needs an unbounded input, which is the
* measure's limit of 100%.
let compression_pct = 100
if vod_peak ge 0.04
  meas tran vin40 find vin when vod=0.04 cross=1
  let compression_pct = 100 * (1 - 0.04 / (gain_small * vin40))
end
echo "compression_pct = $&compression_pct"
""" + CPU_LINE + ".endc\n.end\n").replace("{ramp_ms + 0.02}", f"{ramp_ms + 0.02:g}")
    log = run_deck("filter", body, folder)
    names = ["cutoff_khz", "gain", "quality", "compression_pct"]
    return figures(log, names), cpu_seconds(log)


def bare_filter_run(folder):
    """AC response of the core with its bias alone, as in the carrier run."""
    body = SUPPLY + """
Rboard       rfin     0        50
Vdrive       drive    0        dc 0 ac 1
Gact         0        act      drive 0  1n
Grep         rep      0        drive 0  1n
.option method=gear reltol=1e-4
.control
""" + ac_response("bare_") + CPU_LINE + ".endc\n.end\n"
    log = run_deck("bare_filter", body, folder)
    return figures(log, ["bare_cutoff_khz", "bare_gain", "bare_quality"]), cpu_seconds(log)


def dac_run(folder):
    """RF-off filter output at every code, from a slow code staircase."""
    body = SUPPLY + STAIRCASE + """
Rboard       rfin     0        50
.option method=gear reltol=1e-4
.control
let c = 0
let level = 0
let read_at = 0
save outp outn
tran 0.5u $&stair_stop
let vod = (v(outp) - v(outn)) * 1e3
while c < 32
  let read_at = (c + 1) * stair_step - 0.5u
  meas tran level_at find vod at=$&read_at
  let level = level_at
  echo "dac_mv_$&c = $&level"
  let c = c + 1
end
""" + CPU_LINE + ".endc\n.end\n"
    log = run_deck("dac", body, folder)
    return figures(log, [f"dac_mv_{c}" for c in range(32)]), cpu_seconds(log)


def comparator_run(folder):
    """Trip and release from DC sweeps, delays from 8 mV/us ramps."""
    body = """
.include $ROOT/benches/mcu_input.inc
Vdd          vdd      0        {vdd}
Ireference   vdd      iref     10n
Rreference   vdd      iref     1G
Creference   iref     0        1p
Ven          en       0        {vdd}
Xbias        vdd 0 en iref pbias vref bias
Vdiff        diff     0        dc 0 PWL(0 -20m 1u -20m 6u 20m 7u 20m 12u -20m 13u -20m)
Binp         inp_source 0      V = v(vref) + v(diff) / 2
Binn         inn_source 0      V = v(vref) - v(diff) / 2
Rinp         inp_source inp    10k
Rinn         inn_source inn    10k
Cinp         inp      0        1p
Cinn         inn      0        1p
Xcomparator  vdd 0 inp inn en wake pbias comparator
Xload        wake vdd 0 mcu_input
Cload        wake     0        20f
.option method=gear reltol=1e-4 trtol=1 abstol=1e-14
.control
let half = 0
let trip_at = 0
let release_at = 0
let trip_mv = 0
let release_mv = 0
let rise_delay_us = 0
let fall_delay_us = 0
optran 0 1 1 100n 1m 0
op
let half = v(vdd) / 2
dc Vdiff -20m 20m 0.1m
meas dc trip_dc when v(wake)=$&half rise=1
let trip_at = trip_dc
let trip_mv = trip_at * 1e3
dc Vdiff 20m -20m -0.1m
meas dc release_dc when v(wake)=$&half fall=1
let release_at = release_dc
let release_mv = release_at * 1e3
echo "trip_mv = $&trip_mv"
echo "release_mv = $&release_mv"
tran 2n 13u 0 5n
meas tran rise_at when v(wake)=$&half rise=1
meas tran fall_at when v(wake)=$&half fall=1
let rise_delay_us = (rise_at - 1u - (trip_at + 20m) / 8m * 1u) * 1e6
let fall_delay_us = (fall_at - 7u - (20m - release_at) / 8m * 1u) * 1e6
echo "rise_delay_us = $&rise_delay_us"
echo "fall_delay_us = $&fall_delay_us"
""" + CPU_LINE + ".endc\n.end\n"
    log = run_deck("comparator", body, folder)
    return figures(log, ["trip_mv", "release_mv", "rise_delay_us", "fall_delay_us"]), cpu_seconds(log)


def noise_run(folder):
    """Noise at the filter's differential output, RF off, code 16."""
    supply = SUPPLY.replace("0        dc {vdd}\n", "0        dc {vdd} ac 1\n", 1)
    body = supply + LOADS + """
Rboard       rfin     0        50
.control
let noise_output_mv = 0
let noise_vd0_ut = 0
op
""" + replica_drain("noise_vd0_ut") + """noise v(outp,outn) vsupply dec 20 100 10meg
setplot noise2
let noise_output_mv = onoise_total * 1e3
echo "noise_output_mv = $&noise_output_mv"
""" + CPU_LINE + ".endc\n.end\n"
    log = run_deck("noise", body, folder)
    return figures(log, ["noise_output_mv", "noise_vd0_ut"]), cpu_seconds(log)


def ripple_run(folder):
    """16 MHz residue and rectified shift of the RF-off output, code 16."""
    body = SUPPLY + LOADS + """
Rboard       rfin     0        50
.option chgtol=3e-13
.control
let quiet_mv = 0
let ripple_shift_mv = 0
let ripple_residue_mv = 0
op
let quiet_mv = (v(outp) - v(outn)) * 1e3
echo "quiet_mv = $&quiet_mv"
alterparam ripple = 60m
alterparam ripple_period = 62.5n
reset
save outp outn
tran 1n 10u 0 5n
let vod = (v(outp) - v(outn)) * 1e3
meas tran ripple_mean avg vod from=7u to=10u
meas tran ripple_pp   pp  vod from=9u to=10u
let ripple_shift_mv   = ripple_mean - quiet_mv
let ripple_residue_mv = ripple_pp / 2
echo "ripple_shift_mv = $&ripple_shift_mv"
echo "ripple_residue_mv = $&ripple_residue_mv"
""" + CPU_LINE + ".endc\n.end\n"
    log = run_deck("ripple", body, folder)
    return figures(log, ["quiet_mv", "ripple_shift_mv", "ripple_residue_mv"]), cpu_seconds(log)


def leg_pole_run(folder):
    """Leg's recovery time constant, its small-signal pole with RF off.

    The carrier runs' grid leaves a spurious charge on the active gate that
    slows their recovery by about half, so the recovery is taken here.
    """
    match = MATCH.replace("dc 0 ac 1", "dc 0")
    body = SUPPLY + match + """
Venvelope    envelope 0        0
Iprobe       0        act      dc 0 ac 1
.control
let leg_pole_us = 0
op
ac dec 40 1k 10meg
let leg_impedance = mag(v(act))
let leg_corner = leg_impedance[0] / sqrt(2)
meas ac leg_pole_hz when leg_impedance=$&leg_corner fall=1
let leg_pole_us = 1e6 / (2 * pi * leg_pole_hz)
echo "leg_pole_us = $&leg_pole_us"
""" + CPU_LINE + ".endc\n.end\n"
    log = run_deck("leg_pole", body, folder)
    return {"leg_fall_us": figures(log, ["leg_pole_us"])["leg_pole_us"]}, cpu_seconds(log)


def carrier_run(folder, segments, stop_us):
    """Detector pair and filter with carrier segments through the match.

    segments holds (start_us, stop_us, peak_mv) at the active gate.
    """
    points = ["0 0"]
    for start, stop, peak in segments:
        points.append(f"{start}u 0 {start + 0.02}u {{emf_{int(peak)}}}")
        points.append(f"{stop}u {{emf_{int(peak)}}} {stop + 0.02}u 0")
    peaks = sorted({int(peak) for _, _, peak in segments})
    parameters = "".join(f".param emf_{p} = 0\n" for p in peaks)
    scaling = "".join(f"let emf_{p} = {p}m / gate_gain\nalterparam emf_{p} = $&emf_{p}\n" for p in peaks)

    # A breakpoint every fifth of a carrier period while a carrier is on,
    # as in the receiver benches.
    resolve = 1 / 915e6 / 5
    grid = ""
    for index, (start, stop, _) in enumerate(segments):
        count = math.ceil((stop - start + 0.04) * 1e-6 / (4 * resolve)) + 1
        grid += (f"Vresolve{index} resolve{index} 0 PULSE(0 0 {start}u {resolve:.6e} {resolve:.6e} "
                 f"{resolve:.6e} {4 * resolve:.6e} {count})\nRresolve{index} resolve{index} 0 1k\n")

    body = SUPPLY + MATCH + parameters + grid + f"""
Venvelope    envelope 0        PWL({' '.join(points)})
.option chgtol=3e-13
.control
let gate_gain = 0
let vd0_ut = 0
ac lin 1 915meg 915meg
let gate_gain = mag(v(xcore.gate_active))
{scaling}reset
op
{replica_drain("vd0_ut")}save act rep outp outn
tran 20n {stop_us}u
wrdata carrier.dat act rep outp outn
""" + CPU_LINE + ".endc\n.end\n"
    log = run_deck("carrier", body, folder)
    values = figures(log, ["vd0_ut"])
    time, act, rep, outp, outn = read_columns(os.path.join(folder, "carrier", "carrier.dat"), 4)
    return values, (time * 1e6, (rep - act) * 1e3, (outp - outn) * 1e3), cpu_seconds(log)


# ------------------------------------------------------------------------------
# Waveform measures
# ------------------------------------------------------------------------------

def window_mean(time, value, stop, width):
    """Mean of value over (stop - width, stop], which must hold samples."""
    inside = (time > stop - width) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"no samples between {stop - width} and {stop}")
    return float(np.mean(value[inside]))


def settle(time, value, stop, span, width=0.1):
    """Settled level and time constant of a first-order approach.

    Three window means spaced span / 2 apart, ending at stop, give both.
    Where the approach is already flat, the last mean is the level.
    """
    half = span / 2
    first = window_mean(time, value, stop - span, width)
    second = window_mean(time, value, stop - half, width)
    third = window_mean(time, value, stop, width)
    rise, tail = second - first, third - second
    if rise == 0 or tail / rise <= 0 or tail / rise >= 1:
        return third, float("nan")
    ratio = tail / rise
    level = third + tail * ratio / (1 - ratio)
    return level, -half / math.log(ratio)


def area(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 10:
        raise ValueError(f"no samples between {start} and {stop} us")
    t, v = time[inside], value[inside]
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)))


def rise_time(time, value, start, stop, rest, level):
    """Time constant of a rise from rest to level, by the area it lacks.

    A first-order pole of this time constant delivers the same charge to
    the filter over the segment as the leg does.
    """
    step = level - rest
    if step == 0:
        raise ValueError("a rise of zero has no time constant")
    return (level * (stop - start) - area(time, value, start, stop)) / step


# ------------------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------------------

def detector_step(amplitude, slope, feedthrough, drain_ut, thermal):
    """Leg output step in mV, as the model's detector computes it."""
    gate = np.i0(amplitude / (slope * thermal))
    drain = np.i0(amplitude * (1 / slope - feedthrough) / thermal)
    held = 1 - math.exp(-drain_ut)
    return slope * thermal * (drain_ut + np.log((gate - held) / drain))


def fit_detector(step25, step40, drain_ut, thermal):
    """Slope factor and feedthrough that give both measured steps.

    The 40 mV step is held within 1%, because the chain step and the
    records ride on it, and the 25 mV step, which is extrapolated from a
    short segment, within 30%. Returns both and the 25 mV miss in percent.
    """
    if step25 <= 0 or step40 <= step25:
        raise ValueError(f"detector steps {step25} and {step40} mV cannot be fitted")
    slopes = np.linspace(1.0, 4.0, 1201)[:, None]
    throughs = np.linspace(-1.0, 0.7, 681)[None, :]
    with np.errstate(invalid="ignore", divide="ignore"):
        low = (detector_step(25.0, slopes, throughs, drain_ut, thermal) - step25) / step25
        high = (detector_step(40.0, slopes, throughs, drain_ut, thermal) - step40) / step40
        error = 100 * high ** 2 + low ** 2
    error = np.where(np.isfinite(error), error, np.inf)
    row, column = np.unravel_index(np.argmin(error), error.shape)
    if not np.isfinite(error[row, column]) or abs(high[row, column]) > 0.01 or abs(low[row, column]) > 0.30:
        raise ValueError(f"detector fit misses 40 mV by {high[row, column] * 100:.1f} % "
                         f"and 25 mV by {low[row, column] * 100:.1f} %")
    return float(slopes[row, 0]), float(throughs[0, column]), float(100 * low[row, column])


def fit_input_range(compression_pct, gain, output_mv=40.0):
    """Input pair range that gives the measured static compression."""
    ranges = np.linspace(20.0, 2000.0, 19801)
    feedback = FEEDBACK_WIDENING * ranges
    # input that gives the output through the two tanh pairs
    argument = np.clip(feedback * np.tanh(output_mv / feedback) / (gain * ranges), -0.999999, 0.999999)
    needed = ranges * np.arctanh(argument)
    compression = 100 * (1 - output_mv / (gain * needed))
    best = int(np.argmin(np.abs(compression - compression_pct)))
    return float(ranges[best])


def parameter_file(path, values):
    width = max(len(name) for name in values) + 2
    with open(path, "w") as handle:
        handle.write("# chain model parameters written by benches/chain_fit.py\n")
        for name, value in values.items():
            handle.write(f"{name:<{width}}{value:.6g}\n")


def fit(blocks, temperature_c):
    """Model parameters from the block figures of one corner."""
    thermal = thermal_mv(temperature_c)
    slope, through, miss = fit_detector(blocks["step25_mv"], blocks["step40_mv"], blocks["vd0_ut"], thermal)
    blocks["fit_miss25_pct"] = miss
    input_range = fit_input_range(blocks["compression_pct"], blocks["gain"])
    pair_range = 2 * PAIR_SLOPE * thermal
    values = {
        "time_step_ns":          50,
        "temperature_c":         temperature_c,
        "fit_temperature_c":     temperature_c,
        "noise_on":              1,
        "ripple_on":             1,
        "interferer_on":         0,
        "interferer_offset_khz": 20,
        "offset_mv":             0,
        "slope_factor":          slope,
        "feedthrough":           through,
        "vd0_ut":                blocks["vd0_ut"],
        "leg_rise_us":           blocks["leg_rise_us"],
        "leg_fall_us":           blocks["leg_fall_us"],
        "cutoff_khz":            blocks["cutoff_khz"],
        "quality":               blocks["quality"],
        "gain":                  blocks["gain"],
        "output_split":          1.0,
        "input_range_mv":        input_range,
        "feedback_range_mv":     FEEDBACK_WIDENING * input_range,
        "damping_range_mv":      pair_range,
        "output_range_mv":       pair_range,
        "trip_mv":               blocks["trip_mv"],
        "release_mv":            blocks["release_mv"],
        "rise_delay_us":         blocks["rise_delay_us"],
        "fall_delay_us":         blocks["fall_delay_us"],
        "ripple_mhz":            16,
        "ripple_residue_mv":     blocks["ripple_residue_mv"],
        "ripple_shift_mv":       blocks["ripple_shift_mv"],
        "noise_output_mv":       blocks["noise_output_mv"],
    }
    for code in range(32):
        values[f"dac_mv_{code}"] = blocks[f"dac_mv_{code}"]
    return values


# ------------------------------------------------------------------------------
# Model runs
# ------------------------------------------------------------------------------

def model_binary():
    path = os.path.join(ROOT, "build", "model", "chain")
    result = subprocess.run(["make", "-s", "model"], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0 or not os.path.exists(path):
        raise RuntimeError("model build failed: " + result.stdout + result.stderr)
    return path


def run_model(binary, parameters, rows, stop_us, folder, name, seed=1, trace_every=0, extra=()):
    """Plays stimulus rows (time_us, carrier_mv, interferer_mv, code, enable).

    Returns the wake edges as (time_us, level) and the trace, if asked for.
    """
    os.makedirs(folder, exist_ok=True)
    stimulus = os.path.join(folder, name + ".stimulus")
    edges = os.path.join(folder, name + ".edges")
    trace = os.path.join(folder, name + ".trace")
    with open(stimulus, "w") as handle:
        for row in rows:
            handle.write("%.4f %.4f %.4f %d %d\n" % tuple(row))
    command = [binary, f"+model_params={parameters}", f"+model_seed={seed}",
               f"+stimulus={stimulus}", f"+stop_us={stop_us}", f"+edges={edges}",
               f"+trace_every={trace_every}", f"+trace={trace}"] + list(extra)
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if result.returncode != 0 or "steps to" not in result.stdout:
        raise RuntimeError(f"model run {name} failed: {result.stdout}{result.stderr}")
    edge_data = np.loadtxt(edges, ndmin=2) if os.path.getsize(edges) else np.zeros((0, 2))
    trace_data = np.loadtxt(trace, ndmin=2) if trace_every else None
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(result.stdout)
    return edge_data, trace_data


def search_result(folder, name):
    """Code and fail of threshold_search from a model run's log."""
    with open(os.path.join(folder, name + ".log")) as handle:
        found = re.findall(r"^bench: search done code (\d+) fail (\d) at ({NUMBER}) us$".replace("{NUMBER}", NUMBER),
                           handle.read(), re.M)
    if len(found) != 1:
        raise ValueError(f"model run {name} shows {len(found)} finished searches, not one")
    code, fail, at = found[0]
    return int(code), int(fail), float(at)


def cpu_minutes():
    """CPU time of this bench and every simulation it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


def print_figure(name, value, unit=""):
    print(f"{name} = {value:.6g}")
    sys.stdout.flush()
