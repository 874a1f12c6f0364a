# ==============================================================================
# test_chain_fit.py   block figures, settling and fits of the chain model
# ==============================================================================

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import chain_fit as fit
import false_wakes

CASES = os.path.join(os.path.dirname(__file__), "cases")

# ------------------------------------------------------------------------------
# Figures from a log
# ------------------------------------------------------------------------------

def test_figures_take_the_last_value():
    log = "gain = 1.5\nnoise\ngain = 1.95\ncutoff_khz = 81.2\n"
    assert fit.figures(log, ["gain", "cutoff_khz"]) == {"gain": 1.95, "cutoff_khz": 81.2}


def test_missing_or_empty_figure_fails():
    with pytest.raises(ValueError):
        fit.figures("trip_mv = \n", ["trip_mv"])
    with pytest.raises(ValueError):
        fit.figures("gain = 2\n", ["quality"])


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

def exponential(level, tau, start=1.0, stop=5.0):
    time = np.linspace(0, stop, 5001)
    value = np.where(time > start, level * (1 - np.exp(-(time - start) / tau)), 0.0)
    return time, value


def test_settle_extrapolates_level_and_time_constant():
    time, value = exponential(20.0, 0.8)
    level, tau = fit.settle(time, value, 2.5, 1.0, width=0.01)
    assert level == pytest.approx(20.0, rel=0.01)
    assert tau == pytest.approx(0.8, rel=0.02)


def test_settle_of_a_falling_approach():
    time, value = exponential(-10.0, 1.2)
    level, tau = fit.settle(time, value, 3.0, 1.5, width=0.01)
    assert level == pytest.approx(-10.0, rel=0.01)
    assert tau == pytest.approx(1.2, rel=0.02)


def test_window_without_samples_fails():
    time, value = exponential(1.0, 1.0)
    with pytest.raises(ValueError):
        fit.window_mean(time, value, 9.0, 0.2)


# ------------------------------------------------------------------------------
# Detector and filter fits
# ------------------------------------------------------------------------------

def test_detector_fit_recovers_its_parameters():
    thermal = fit.thermal_mv(27.0)
    low = float(fit.detector_step(25.0, 1.4, 0.1, 1.45, thermal))
    high = float(fit.detector_step(40.0, 1.4, 0.1, 1.45, thermal))
    slope, through, miss = fit.fit_detector(low, high, 1.45, thermal)
    assert slope == pytest.approx(1.4, abs=0.01)
    assert through == pytest.approx(0.1, abs=0.01)
    assert abs(miss) < 0.5


def test_detector_steps_in_the_wrong_order_fail():
    with pytest.raises(ValueError):
        fit.fit_detector(20.0, 8.0, 1.45, fit.thermal_mv(27.0))


def test_input_range_grows_as_compression_falls():
    narrow = fit.fit_input_range(4.0, 2.0)
    wide = fit.fit_input_range(1.0, 2.0)
    assert narrow < wide
    # small-signal compression u^2 / 4 with u = 20 mV over the range
    assert wide == pytest.approx(20.0 / math.sqrt(0.04), rel=0.1)


def test_thermal_voltage():
    assert fit.thermal_mv(27.0) == pytest.approx(25.865, abs=0.005)


# ------------------------------------------------------------------------------
# False-wake curve
# ------------------------------------------------------------------------------

def test_curve_reads():
    curve = false_wakes.read_curve(os.path.join(CASES, "false_wakes.csv"))
    assert curve.shape == (2, 3)
    assert curve[1, 1] == 3


def test_garbled_curve_fails():
    with pytest.raises(ValueError):
        false_wakes.read_curve(os.path.join(CASES, "false_wakes_garbled.csv"))
    with pytest.raises(ValueError):
        false_wakes.read_curve(os.path.join(CASES, "empty.dat"))


# ------------------------------------------------------------------------------
# Leg poles by the charge of their approach
# ------------------------------------------------------------------------------

def test_rise_time_of_an_exponential():
    time, value = exponential(20.0, 0.8, start=1.0, stop=9.0)
    assert fit.rise_time(time, value, 1.0, 9.0, 0.0, 20.0) == pytest.approx(0.8, rel=0.02)


def test_slow_rise_reads_longer_than_fast():
    fast_time, fast = exponential(20.0, 0.5, start=0.0, stop=8.0)
    slow_time, slow = exponential(20.0, 1.5, start=0.0, stop=8.0)
    fast_tau = fit.rise_time(fast_time, fast, 0.0, 8.0, 0.0, 20.0)
    slow_tau = fit.rise_time(slow_time, slow, 0.0, 8.0, 0.0, 20.0)
    assert slow_tau == pytest.approx(3 * fast_tau, rel=0.05)


def test_zero_step_has_no_time_constant():
    time, value = exponential(0.0, 1.0)
    with pytest.raises(ValueError):
        fit.rise_time(time, value, 1.0, 5.0, 0.0, 0.0)
