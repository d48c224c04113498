import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "cases"))

from make_cases import CORE_CELL, write_raw  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
POST = os.path.join(ROOT, "scripts", "core_static_post.py")
FREQ = 2.44e9
VDD = 1.5

CELLS = CORE_CELL


def signals():
    # 60 periods, so the 20 ns settling window of vcas fits
    time = np.arange(0, 60 / FREQ, 1e-12)
    phase = 2 * np.pi * FREQ * time
    rf_in = 0.2 * np.sin(phase)
    return time, {
        "v(rf_out)": np.sin(phase), "v(rf_in)": rf_in, "v(src_on)": rf_in + 50 * 0.002 * np.sin(phase),
        "v(vdd)": np.full_like(time, VDD), "i(vdd)": np.full_like(time, -0.02),
        "v(drain)": VDD + 2 * np.cos(phase), "v(sw_gate)": 0.55 + np.sin(phase),
        "v(vcas)": 2.6 + 0.05 * np.sin(phase), "v(vsw)": np.full_like(time, 0.5),
        "v(xdut.mid)": 0.8 - 0.9 * np.sin(phase), "v(drv_out)": 1.5 + 3.0 * np.sin(phase),
    }


def write(folder, drop=None, deck_freq=FREQ, vcas_drift=0.0):
    time, columns = signals()
    columns["v(vcas)"] = columns["v(vcas)"] + vcas_drift * time / time[-1]
    names = [name for name in columns if name != drop]
    write_raw(str(folder / "core_static.raw"), "synthetic core_static record", ["time"] + names,
              [time] + [columns[name] for name in names])
    (folder / "cells.spice").write_text(CELLS)
    (folder / "run.sp").write_text(f"core_static\n.param code=3 freq={deck_freq}\n.end\n")


def post(folder, freq=None):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env.update(SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    if freq:
        env["SIGNOFF_FREQ"] = str(freq)
    result = subprocess.run([sys.executable, POST], cwd=ROOT, env=env, capture_output=True, text=True)
    values = {name.strip(): float(value) for name, value in
              (line.split("=") for line in result.stdout.splitlines() if "=" in line)}
    return result, values


def test_known_waveforms(tmp_path):
    write(tmp_path)
    result, values = post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert values["pout_dbm"] == pytest.approx(10.0, abs=0.01)
    assert values["pae_pct"] == pytest.approx(100 * (10 - 0.2) / 30, rel=0.01)
    assert values["vcas_v"] == pytest.approx(2.6, abs=1e-3)
    assert values["vcas_ripple_mv"] == pytest.approx(100, abs=1)
    assert values["vcas_move_mv"] == pytest.approx(0, abs=0.01)
    assert values["mid_peak_v"] == pytest.approx(1.7, abs=1e-3)
    assert values["switch_drain_gate_v"] == pytest.approx(2.15, abs=1e-3)
    assert values["gate_floor_v"] == pytest.approx(-0.45, abs=1e-3)
    assert values["conduction_deg"] == pytest.approx(180, abs=1)
    assert values["drain_peak_ratio"] == pytest.approx(3.5 / VDD, abs=1e-3)
    # the gate rises through 0.55 V at zero phase, where the drain is at its peak
    assert values["drain_turn_on_v"] == pytest.approx(3.5, abs=0.01)
    assert values["drain_conducting_v"] == pytest.approx(VDD, abs=0.01)
    assert values["vmax_lv_v"] == pytest.approx(2.15, abs=1e-3)
    assert values["vmax_hv_v"] == pytest.approx(3.1006, abs=2e-3)
    # the rectifier's drain less vcas, -1.1 + 2.95 sin, sets the 5 V class over the cascode
    assert values["vmax_native_v"] == pytest.approx(4.05, abs=2e-3)
    assert values["vmax_5v0_v"] == pytest.approx(4.05, abs=2e-3)
    assert values["vmax_1v8_v"] == pytest.approx(2.15, abs=1e-3)
    assert "vmax_3v3_v" not in values


def test_unknown_device_type_fails(tmp_path):
    write(tmp_path)
    (tmp_path / "cells.spice").write_text(CELLS.replace(
        ".ends", "xodd drain vcas mid vss sky130_fd_pr__nfet_20v0 w=30 l=0.5\n.ends"))
    result, values = post(tmp_path)
    assert result.returncode != 0 and not values
    assert "sky130_fd_pr__nfet_20v0" in result.stderr


def test_signoff_frequency_wins_over_the_deck(tmp_path):
    write(tmp_path, deck_freq=1e9)
    result, values = post(tmp_path, freq=FREQ)
    assert result.returncode == 0, result.stderr
    assert values["pout_dbm"] == pytest.approx(10.0, abs=0.01)


def test_missing_mid_fails(tmp_path):
    write(tmp_path, drop="v(xdut.mid)")
    result, _ = post(tmp_path)
    assert result.returncode != 0 and "v(xdut.mid)" in result.stderr


def test_deck_without_frequency_fails(tmp_path):
    write(tmp_path)
    (tmp_path / "run.sp").write_text("core_static\n.param code=3\n.end\n")
    result, _ = post(tmp_path)
    assert result.returncode != 0 and "sets no freq" in result.stderr


@pytest.mark.parametrize("drift, fails", [(0.005, False), (0.050, True)])
def test_vcas_still_moving(tmp_path, drift, fails):
    # the last 20 ns hold 48 whole periods, whose means span 47 of the record's 60 periods
    write(tmp_path, vcas_drift=drift)
    result, values = post(tmp_path)
    if fails:
        assert result.returncode != 0 and "vcas still moves" in result.stderr
    else:
        assert result.returncode == 0, result.stderr
        assert values["vcas_move_mv"] == pytest.approx(1e3 * drift * 47 / 60, rel=0.02)
