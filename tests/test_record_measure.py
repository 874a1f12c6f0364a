# ==============================================================================
# test_record_measure.py  bit errors, false wakes and search trials
# ==============================================================================

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import record_measure as measure

# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

BITS = [0, 1, 1, 0, 1, 0]


def clean_edges():
    # rises 3 us into each 1 bit, falls 7 us after the carrier ends
    return [(13.0, 1), (37.0, 0), (43.0, 1), (57.0, 0)]


def test_clean_record_decodes():
    assert measure.bit_errors(clean_edges(), BITS, 0.0, 10.0, 9.5) == 0
    assert measure.false_wakes(clean_edges(), BITS, 0.0, 10.0) == 0


def test_late_release_is_an_error():
    edges = [(13.0, 1), (39.8, 0), (43.0, 1), (57.0, 0)]
    assert measure.bit_errors(edges, BITS, 0.0, 10.0, 9.5) == 1


def test_mcu_sampling_after_the_first_rise():
    assert measure.mcu_errors(clean_edges(), BITS, 0.0, 10.0, 8.5) == 0

    # a release 9.8 us into the bit is late for the 9.5 us sample only
    late = [(13.0, 1), (39.8, 0), (43.0, 1), (57.0, 0)]
    assert measure.bit_errors(late, BITS, 0.0, 10.0, 9.5) == 1
    assert measure.mcu_errors(late, BITS, 0.0, 10.0, 8.5) == 0

    # after the MCU's sample 1.5 us into the next bit it is an error too
    later = [(13.0, 1), (42.0, 0), (43.0, 1), (57.0, 0)]
    assert measure.mcu_errors(later, BITS, 0.0, 10.0, 8.5) == 1


def test_mcu_sampling_without_the_first_pulse():
    # the first two 1 bits are lost, the last is read
    assert measure.mcu_errors([(43.0, 1), (57.0, 0)], BITS, 0.0, 10.0, 8.5) == 2
    assert measure.mcu_errors([], BITS, 0.0, 10.0, 8.5) == 3
    with pytest.raises(ValueError):
        measure.mcu_errors(clean_edges(), [], 0.0, 10.0, 8.5)
    with pytest.raises(ValueError):
        measure.mcu_errors([(13.0, 2)], BITS, 0.0, 10.0, 8.5)


def test_rise_in_a_zero_bit_is_a_false_wake():
    edges = clean_edges() + [(52.0, 1), (53.0, 0)]
    edges.sort()
    # the wake in bit 5 is a false wake even though it falls before the sample
    assert measure.false_wakes(edges, BITS, 0.0, 10.0) == 1


def test_stuck_wake_counts_once():
    assert measure.false_wakes([(-5.0, 1)], [0] * 10, 0.0, 10.0) == 1
    assert measure.bit_errors([(-5.0, 1)], [0] * 10, 0.0, 10.0, 9.5) == 10


def test_empty_record_fails():
    with pytest.raises(ValueError):
        measure.bit_errors(clean_edges(), [], 0.0, 10.0, 9.5)


def test_edges_out_of_order_fail():
    with pytest.raises(ValueError):
        measure.bit_errors([(40.0, 0), (13.0, 1)], BITS, 0.0, 10.0, 9.5)


def test_garbled_level_fails():
    with pytest.raises(ValueError):
        measure.false_wakes([(13.0, 2)], BITS, 0.0, 10.0)


# ------------------------------------------------------------------------------
# Staircase and trials
# ------------------------------------------------------------------------------

def test_staircase_takes_the_last_fall():
    # high from the preset, falls at code 17, rises again at code 18, falls at 19
    edges = [(1.0, 1), (5.0 + 17 * 10 + 4, 0), (5.0 + 18 * 10 + 1, 1), (5.0 + 19 * 10 + 3, 0)]
    assert measure.staircase_code(edges, 5.0, 10.0) == 19


def test_staircase_without_a_quiet_code():
    assert measure.staircase_code([(1.0, 1)], 5.0, 10.0) is None


def test_staircase_needs_a_high_preset():
    with pytest.raises(ValueError):
        measure.staircase_code([(100.0, 1), (200.0, 0)], 5.0, 10.0)


def test_trial_quiet_and_not_quiet():
    clock = 30.0
    quiet = [(5.0, 1), (75.0, 0)]
    late = [(5.0, 1), (95.0, 0)]
    bounce = [(5.0, 1), (75.0, 0), (150.0, 1)]
    assert measure.trial_quiet(quiet, 0.0, clock)
    assert not measure.trial_quiet(late, 0.0, clock)
    assert not measure.trial_quiet(bounce, 0.0, clock)


def test_trial_needs_a_high_preset():
    with pytest.raises(ValueError):
        measure.trial_quiet([(75.0, 0)], 0.0, 30.0)
