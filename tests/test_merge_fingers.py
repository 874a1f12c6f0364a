# ==============================================================================
# test_merge_fingers.py  merging of parallel extracted fingers
# ==============================================================================

import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "layout"))

import merge_fingers  # noqa: E402

CASES = os.path.join(HERE, "cases")
SCRIPT = os.path.join(HERE, "..", "layout", "merge_fingers.py")


def devices(lines):
    return [merge_fingers.parse_device(line) for line in lines if "sg13_lv" in line]


def test_parallel_fingers_sum():
    with open(os.path.join(CASES, "fingers.spice")) as handle:
        merged = merge_fingers.merge(handle.readlines())
    found = {name: (nets, parameters) for name, nets, model, parameters in devices(merged)}
    assert sorted(found) == ["X0", "X3"]
    nets, parameters = found["X0"]
    assert nets == ["a", "g", "b", "vss"]
    assert merge_fingers.number(parameters["w"]) == pytest.approx(4e-6)
    assert merge_fingers.number(parameters["as"]) == pytest.approx(0.6e-12)
    assert parameters["ng"] == "3"
    assert merge_fingers.number(found["X3"][1]["w"]) == pytest.approx(1e-6)
    assert any(line.startswith("C0 a b 1f") for line in merged)


def test_numbers_with_suffixes():
    assert merge_fingers.number("0.68p") == pytest.approx(0.68e-12)
    assert merge_fingers.number("4.68u") == pytest.approx(4.68e-6)
    assert merge_fingers.number("2meg") == pytest.approx(2e6)


def test_garbled_width_fails(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, os.path.join(CASES, "fingers_garbled.spice"),
                             str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "not a number" in result.stderr


def test_missing_input_fails(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "absent.spice"),
                             str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode != 0


def test_empty_input_fails(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    result = subprocess.run([sys.executable, SCRIPT, str(empty), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
