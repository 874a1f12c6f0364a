# ==============================================================================
# test_model_step.py  baseband step of the model bench
# ==============================================================================

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import model


def trace(rest, tail, step):
    """Output at rest, a 25 mV tail decaying into the 40 mV segment, then the step."""
    time = np.arange(0.0, model.STOP_US, 0.01)
    output = np.full_like(time, rest)
    after = time >= model.LOW_STOP
    output[after] += tail * np.exp(-(time[after] - model.LOW_STOP) / 3.0)
    output[time >= model.HIGH_START] = rest + step
    return time, output


# ------------------------------------------------------------------------------
# Step from rest
# ------------------------------------------------------------------------------

def test_step_is_taken_from_rest_not_from_the_tail():
    time, output = trace(rest=5.0, tail=10.0, step=28.0)
    assert model.output_step(time, output) == pytest.approx(28.0, abs=0.01)


def test_falling_output_gives_a_negative_step():
    time, output = trace(rest=1.0, tail=0.0, step=-12.0)
    assert model.output_step(time, output) == pytest.approx(-12.0, abs=0.01)


def test_model_schedule_waits_for_its_lead():
    rows = model.step_rows(16)
    assert rows[0] == (0.0, 0, 0, 16, 1)
    assert rows[1][0] == pytest.approx(model.MODEL_LEAD_US + model.LOW_START)
    assert [row[1] for row in rows] == [0, 25, 0, 40, 0]


def test_trace_ending_before_the_step_fails():
    time, output = trace(rest=0.0, tail=0.0, step=20.0)
    short = time < model.HIGH_STOP - 1.0
    with pytest.raises(ValueError):
        model.output_step(time[short], output[short])
