"""The model bench's own arithmetic: harmonics, the load network, the switch law, the subcircuit
defaults, and the model in Icarus against the same equations."""
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
sys.path.insert(0, ROOT)

import model_bench  # noqa: E402

FREQ = 2.44e9


def test_harmonics_recovers_amplitude_and_phase():
    time = np.arange(0, 20 / FREQ, 1e-12)
    w = 2 * np.pi * FREQ
    values = 0.6 + 0.8 * np.cos(w * time - 1.9) + 0.1 * np.cos(2 * w * time + 1.2)
    terms = model_bench.harmonics(time, values, FREQ, time[-1] - 10 / FREQ, time[-1])
    assert terms[0] == pytest.approx(0.6, abs=1e-3)
    assert terms[1] == pytest.approx(0.8, rel=1e-3)
    assert terms[2] == pytest.approx(-1.9, abs=1e-2)
    assert terms[3] == pytest.approx(0.1, rel=1e-2)
    assert terms[4] == pytest.approx(1.2, abs=2e-2)
    assert terms[5] == pytest.approx(0.0, abs=1e-3)


def test_ladder_by_hand():
    values = [4.4e-9, 6.8, 1.1e-12, 0.8e-12, 3.4e-9, 5.3, 0.9e-12, 1e3]
    w = 2 * np.pi * FREQ
    s = 1j * w
    port = 1 / (s * 0.9e-12 + 1 / 1e3 + 1 / 50)
    branch = s * 3.4e-9 + 5.3 + port
    shunt = 1 / (s * 0.8e-12 + 1 / branch)
    z, z_port = model_bench.ladder_impedance(values, w)
    assert z == pytest.approx(s * 4.4e-9 + 6.8 + 1 / (s * 1.1e-12) + shunt)
    assert z_port == pytest.approx(shunt * port / branch)


def test_switch_law_limits():
    values = [0.7, 1.0, 3.0, 0.2]
    # below threshold: off
    assert model_bench.switch_law(values, np.array([0.6]), np.array([1.0]))[0] == 0
    # small drain: the triode conductance with the cascode in series
    small = model_bench.switch_law(values, np.array([1.4]), np.array([1e-4]))[0]
    assert small == pytest.approx(1e-4 / (3.0 + 1 / 0.7), rel=1e-3)
    # large drain: the saturated current
    large = model_bench.switch_law(values, np.array([1.4]), np.array([100.0]))[0]
    assert large == pytest.approx(0.2 * 0.7, rel=1e-3)


def test_subckt_defaults(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt other a b l0=1n\n.ends\n"
                       ".subckt pa_passives rf_in drain vdd vss\n+ lin=11.1n cin=4p\n"
                       "+ l4=3.294e-09 c0=1.131e-12\nll4 vdd drain {l4}\n.ends\n")
    values = model_bench.subckt_defaults(str(netlist), "pa_passives")
    assert values["lin"] == pytest.approx(11.1e-9)
    assert values["cin"] == pytest.approx(4e-12)
    assert values["l4"] == pytest.approx(3.294e-9)
    assert values["c0"] == pytest.approx(1.131e-12)
    with pytest.raises(model_bench.BenchError):
        model_bench.subckt_defaults(str(netlist), "pa_core")


def test_model_runs_in_icarus(tmp_path):
    """The model with its default parameters: eight codes, power below the supply's, the drain
    waveform printed, and the supply current rising with the drain's dc path."""
    rows, wave = model_bench.run_model(tmp_path, {}, 1.5, FREQ, wave_code=3)
    assert sorted(rows) == list(range(8))
    for row in rows.values():
        assert 0 < row["pout_w"] < row["pdc_w"]
        assert row["vd_peak_v"] > 1.5
    assert len(wave) == 80
    assert min(wave) > -0.5 and max(wave) == pytest.approx(rows[3]["vd_peak_v"], rel=0.05)


def test_model_bench_reports_a_missing_variable(tmp_path):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "model_bench.py")],
                            capture_output=True, text=True, env=env, cwd=tmp_path)
    assert result.returncode != 0
    assert "SIGNOFF_HEADER" in result.stderr
