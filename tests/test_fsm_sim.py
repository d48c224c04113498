"""The logic bench's reading of its parameters and of the simulation log."""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import fsm_sim  # noqa: E402


def bench_log(failures=0, unknown=0, cases=fsm_sim.CASES, complete=True, listed=None):
    lines = [f"case bank shift {k} fF largest at {k % 8} latched {k % 8} done after 51 clocks"
             for k in range(cases)]
    lines += [f"FAIL case {k}: code 0 after enable, expected 0 at 100" for k in range(failures if listed is None else listed)]
    lines += [f"checks 286 failures {failures}", f"unknown_bits {unknown} samples 1798"]
    if complete:
        lines.append("bench complete")
    return "\n".join(lines) + "\n"


def test_clean_log():
    assert fsm_sim.parse(bench_log()) == (0, 0)


def test_failures_and_unknown_bits_in_their_own_places():
    assert fsm_sim.parse(bench_log(failures=2, unknown=5)) == (2, 5)
    assert fsm_sim.parse(bench_log(failures=5, unknown=2)) == (5, 2)


@pytest.mark.parametrize("log", [
    bench_log(complete=False),
    bench_log() + "timeout\n",
    bench_log(cases=fsm_sim.CASES - 1),
    bench_log(failures=2, listed=1),
    bench_log().replace("checks 286", "checks 0"),
    bench_log().replace("unknown_bits 0 samples 1798\n", ""),
    "",
])
def test_incomplete_or_garbled_log_fails(log):
    with pytest.raises(fsm_sim.BenchError):
        fsm_sim.parse(log)


def test_parameters(tmp_path):
    path = tmp_path / "model.params"
    names = [f"P{k}" for k in range(fsm_sim.MODEL_PARAMETERS)]
    path.write_text("# comment\n\n" + "".join(f"{name} {k}.5e-3\n" for k, name in enumerate(names)))
    parameters = fsm_sim.read_parameters(path)
    assert list(parameters) == names
    assert parameters["P2"] == pytest.approx(2.5e-3)


@pytest.mark.parametrize("text", ["VT_SW\n", "VT_SW 0.7 1\n", "VT_SW seven\n", "vt_sw 0.7\n"])
def test_garbled_parameters_fail(tmp_path, text):
    path = tmp_path / "model.params"
    path.write_text(text)
    with pytest.raises(fsm_sim.BenchError):
        fsm_sim.read_parameters(path)


def test_short_parameter_file_fails(tmp_path):
    path = tmp_path / "model.params"
    path.write_text("VT_SW 0.75\n")
    with pytest.raises(fsm_sim.BenchError):
        fsm_sim.read_parameters(path)


def test_committed_parameters_read():
    assert len(fsm_sim.read_parameters(fsm_sim.PARAMETERS)) == fsm_sim.MODEL_PARAMETERS
