# ==============================================================================
# test_model_simulators.py  same records from Icarus and Verilator
# ==============================================================================

import os
import subprocess

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
CASES = os.path.join(ROOT, "tests", "cases")


def play(command, folder, name, parameters):
    edges = os.path.join(folder, name + ".edges")
    trace = os.path.join(folder, name + ".trace")
    arguments = [f"+model_params={parameters}", "+model_seed=7",
                 f"+stimulus={os.path.join(CASES, 'model_burst.stimulus')}",
                 "+stop_us=130", f"+edges={edges}", f"+trace={trace}", "+trace_every=1"]
    result = subprocess.run(command + arguments, capture_output=True, text=True, cwd=folder)
    assert result.returncode == 0, result.stdout + result.stderr
    with open(edges) as handle_edges, open(trace) as handle_trace:
        return handle_edges.read(), handle_trace.read()


@pytest.fixture(scope="module")
def built():
    result = subprocess.run(["make", "-s", "model"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return os.path.join(ROOT, "build", "model")


def test_icarus_and_verilator_agree(built, tmp_path):
    parameters = os.path.join(CASES, "interferer.params")
    icarus = play(["vvp", "-n", os.path.join(built, "chain.vvp")], str(tmp_path), "icarus", parameters)
    verilator = play([os.path.join(built, "chain")], str(tmp_path), "verilator", parameters)
    assert icarus[0].count("\n") >= 4
    assert icarus == verilator


def test_bursts_wake_the_model(built, tmp_path):
    edges, _ = play([os.path.join(built, "chain")], str(tmp_path), "burst", os.path.join(CASES, "interferer.params"))
    rises = [line for line in edges.splitlines() if line.endswith(" 1")]
    assert len(rises) == 2


def test_missing_parameter_stops_the_model(built, tmp_path):
    short = tmp_path / "short.params"
    short.write_text("time_step_ns 50\n")
    result = subprocess.run([os.path.join(built, "chain"), f"+model_params={short}",
                             f"+stimulus={os.path.join(CASES, 'model_burst.stimulus')}", "+stop_us=10",
                             f"+edges={tmp_path / 'e'}"], capture_output=True, text=True)
    assert result.returncode != 0
