# ==============================================================================
# test_cpu_time.py    known answers for the simulator CPU time
# ==============================================================================

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import cpu_time  # noqa: E402

PROC = str(pathlib.Path(__file__).resolve().parent / "cases" / "proc")


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_user_and_system_of_the_simulator():
    # 12000 user and 345 system ticks at 100 a second
    assert cpu_time.simulator_seconds(300, proc=PROC, tick_rate=100) == pytest.approx(123.45)


def test_simulator_called_directly():
    assert cpu_time.simulator_seconds(100, proc=PROC, tick_rate=100) == pytest.approx(123.45)


def test_tick_rate_scales():
    assert cpu_time.simulator_seconds(300, proc=PROC, tick_rate=250) == pytest.approx(49.38)


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

def test_no_simulator_above():
    with pytest.raises(ValueError):
        cpu_time.simulator_seconds(500, proc=PROC, tick_rate=100)


def test_missing_process():
    with pytest.raises(ValueError):
        cpu_time.simulator_seconds(999, proc=PROC, tick_rate=100)


def test_garbled_ticks():
    with pytest.raises(ValueError):
        cpu_time.simulator_seconds(600, proc=PROC, tick_rate=100)
