import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "cases"))

from make_cases import CORE_CELL, write_raw  # noqa: E402
import measure  # noqa: E402
from measure.pa_cal import needed_vectors, project_netlists, run_netlists, stress_devices  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
POST = os.path.join(ROOT, "scripts", "pa_cal_post.py")
FREQ = 2.44e9
VDD = 1.5
STEP = 10e-12
BEST = 3

CELLS = CORE_CELL + """.subckt pa_passives rf_in drv_in drv_out sw_gate drain rf_out vcas vdrv vsw vdd vss
.ends
.subckt env_detector rf_out vdet idet trk_rst hold_en trk hold vdd vss
xnbuf vdd trk env vss sky130_fd_pr__nfet_03v3_nvt w=40 l=0.5 ad=5.8 as=6.5 pd=49.2 ps=55.6
.ends
.subckt strongarm inp inn clk out vdd vss
.ends
.subckt beta_bias vdrv vsw vdet idet vdd vss
xrep vsw vsw vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn pb pb vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends
.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
X0 VGND a_27_47# X VNB sky130_fd_pr__nfet_01v8 w=520000u l=150000u
X1 a_27_47# A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=790000u l=150000u
.ends
"""

# the deck as signoff writes it, with remit_pa and cal_logic in line
RUN = """synthetic run deck for the post-processor test
.include cells.spice
.subckt cal_logic clk rst_n en cmp code0 code1 code2 trk_rst hold_en cmp_clk done vdd vss
xin_clk clk vss vss vdd vdd clk_buf sky130_fd_sc_hd__buf_1
.ends cal_logic
.subckt remit_pa rf_in rf_out clk rst_n en done code0 code1 code2 vdd vss
xcore drv_in drv_out sw_gate drain vcas code0 code1 code2 vdd vss pa_core
xpass rf_in drv_in drv_out sw_gate drain rf_out vcas vdrv vsw vdd vss pa_passives
xdet rf_out vdet idet trk_rst hold_en trk hold vdd vss env_detector
xcmp trk hold cmp_clk cmp vdd vss strongarm
xbias vdrv vsw vdet idet vdd vss beta_bias
xlogic clk rst_n en cmp code0 code1 code2 trk_rst hold_en cmp_clk done vdd vss cal_logic
.ends remit_pa
xdut rf_in rf_out clk rst_n en done code0 code1 code2 vdd 0 remit_pa
.end
"""


def write_netlists(folder, cells=CELLS):
    (folder / "run.sp").write_text(RUN)
    (folder / "cells.spice").write_text(cells)


def amplitude(code):
    return 1.2 - 0.04 * (code - BEST) ** 2


def current(code):
    return 0.03 + 0.001 * code


def waveforms(names, latched=None):
    time = np.arange(0, 500e-9 + STEP / 2, STEP)
    phase = 2 * np.pi * FREQ * time
    code = np.zeros(time.size, dtype=int)
    for k in range(8):
        code[time >= 40e-9 + 40e-9 * k] = k
    code[time >= 360e-9] = BEST if latched is None else latched
    enable = VDD * np.clip((time - 20e-9) / 0.1e-9, 0, 1)
    done = VDD * np.clip((time - 370e-9) / 0.1e-9, 0, 1)

    # amplitude and current follow the code with a 1 ns lag
    target = np.array([amplitude(k) for k in code])
    level = np.empty_like(target)
    level[0] = target[0]
    alpha = STEP / 1e-9
    for n in range(1, time.size):
        level[n] = level[n - 1] + alpha * (target[n] - level[n - 1])
    supply = -np.array([current(k) for k in code])

    # one comparator strobe 20 ns into each window, trk following the envelope
    strobe = np.zeros(time.size)
    for k in range(8):
        start = 60e-9 + 40e-9 * k
        strobe[(time >= start) & (time < start + 5e-9)] = VDD
    trk = 0.25 * level

    vsw = np.full_like(time, 0.45)
    gate = 0.55 + 1.0 * np.sin(phase)
    signals = {
        "v(rf_in)": 0.2 * np.sin(phase), "i(vin)": -0.002 * np.sin(phase),
        "v(rf_out)": level * np.sin(phase) + 0.2 * level * np.sin(2 * phase),
        "v(en)": enable, "v(done)": done, "v(vdd)": np.full_like(time, VDD), "i(vdd)": supply,
        "v(xdut.sw_gate)": gate, "v(xdut.vsw)": vsw,
        "v(xdut.drain)": 1.5 + 3.0 * np.sin(phase), "v(xdut.vcas)": np.full_like(time, VDD),
        "v(xdut.xcore.mid)": 0.5 + 0.4 * np.sin(phase),
        "v(xdut.trk)": trk, "v(xdut.hold)": trk, "v(xdut.cmp_clk)": strobe,
        "v(xdut.vdrv)": np.full_like(time, 0.83), "v(xdut.vdet)": 0.8 + 0.01 * time / time[-1],
        "v(xdut.drv_out)": 1.5 + 4.0 * np.sin(phase), "v(xdut.xdet.env)": np.full_like(time, -1.0),
        "v(xdut.xbias.pb)": np.full_like(time, 1.7), "v(clk)": np.zeros_like(time),
        "v(xdut.xlogic.clk_buf)": np.zeros_like(time),
        "v(xdut.xlogic.xin_clk.a_27_47#)": np.full_like(time, -0.3),
    }
    for i in range(3):
        signals[f"v(code{i})"] = VDD * ((code >> i) & 1)
    return time, [signals[name] for name in names]


@pytest.fixture(scope="module")
def run_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pa_cal")
    write_netlists(folder)
    devices = stress_devices(run_netlists(str(folder)))
    names = needed_vectors(devices)
    time, columns = waveforms(names)
    write_raw(str(folder / "pa_cal.raw"), "synthetic pa_cal record", ["time"] + names, [time] + columns)
    return folder, names, time, columns


def post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD), SIGNOFF_FREQ=str(FREQ),
               SIGNOFF_CORNER="tt")
    return subprocess.run([sys.executable, POST], cwd=folder, env=env, capture_output=True, text=True)


def figures(output):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in output.splitlines() if "=" in line)}


def test_devices_and_saves(run_folder):
    _, names, _, _ = run_folder
    assert "v(xdut.xcore.mid)" in names and "v(xdut.drain)" in names
    assert "v(xdut.vsw)" in names and "v(0)" not in names
    assert "v(xdut.xlogic.xin_clk.a_27_47#)" in names and "v(xdut.xbias.pb)" in names


def test_end_to_end(run_folder):
    folder, _, _, _ = run_folder
    result = post(folder)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)

    pin = 0.2 * 0.002 / 2
    expected = {k: 100 * (amplitude(k) ** 2 / 100 - pin) / (VDD * current(k)) for k in range(8)}
    assert values["code"] == BEST
    for k in range(8):
        assert values[f"pae_code{k}"] == pytest.approx(expected[k], rel=0.01)
        assert values[f"pout_code{k}"] == pytest.approx(10 * np.log10(amplitude(k) ** 2 / 100 / 1e-3), abs=0.05)
    assert values["pae_pct"] == pytest.approx(expected[BEST], rel=0.01)
    assert values["pae_gap_pct"] < 0.2
    assert values["pdc_mw"] == pytest.approx(1e3 * VDD * current(BEST), rel=0.01)
    assert values["done_ns"] == pytest.approx(350.05, abs=0.1)
    assert 330 < values["settle_ns"] < 350
    assert values["vmax_hv_v"] == pytest.approx(3.6, abs=0.02)
    assert values["vmax_lv_v"] == pytest.approx(1.55, abs=0.02)
    # the standard cell's pfet_01v8_hvt (drain -0.3 V, source at vdd) sets the 1.8 V class,
    # over beta_bias's 1.7 V diode, which vmax_lv_v leaves out
    assert values["vmax_1v8_v"] == pytest.approx(1.8, abs=1e-6)
    assert values["vmax_3v3_v"] == pytest.approx(2.5, abs=1e-6)
    assert values["vmax_5v0_v"] == pytest.approx(4.0, abs=0.02)
    assert "xdut.xlogic.xin_clk.x1 (pfet_01v8_hvt, cal_logic) vds" in result.stderr
    # gate above 0.5 V: 0.55 + sin > 0.5 for 180 + 2 asin(0.05) degrees
    assert values["conduction_deg"] == pytest.approx(180 + 2 * np.degrees(np.arcsin(0.05)), abs=1.5)
    assert values["gate_peak_v"] == pytest.approx(1.55, abs=0.01)
    assert values["gate_floor_v"] == pytest.approx(-0.45, abs=0.01)
    for k in range(8):
        assert values[f"envelope_code{k}_mv"] == pytest.approx(250 * amplitude(k), abs=0.5)
    assert values["latched_shortfall_mv"] == pytest.approx(0, abs=0.5)
    assert values["best_code"] == BEST and values["best_code_margin"] == BEST
    assert values["pin_mw"] == pytest.approx(0.2, rel=0.01)
    # drain 1.5 + 3 sin, switch on from -asin(0.05) to pi + asin(0.05)
    assert values["class_e_peak"] == pytest.approx(3.0, abs=0.01)
    assert values["drain_turn_on_ratio"] == pytest.approx((1.5 - 3 * 0.05) / VDD, abs=0.02)
    edge = np.arcsin(0.05)
    assert values["drain_conducting_v"] == pytest.approx(1.5 + 3 * 2 * np.cos(edge) / (np.pi + 2 * edge), abs=0.02)
    # vdet climbs 10 mV over the 500 ns record, enable to done is 350 ns of it
    assert values["bias_drift_mv"] == pytest.approx(7.0, abs=0.1)


@pytest.mark.parametrize("latched", [BEST - 1, BEST + 1])
def test_shortfall_when_another_code_is_latched(run_folder, tmp_path, latched):
    folder, names, _, _ = run_folder
    write_netlists(tmp_path)
    time, columns = waveforms(names, latched)
    write_raw(str(tmp_path / "pa_cal.raw"), "synthetic pa_cal record", ["time"] + names, [time] + columns)
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["code"] == latched
    assert values["latched_shortfall_mv"] == pytest.approx(250 * (amplitude(BEST) - amplitude(latched)), abs=0.5)


def test_missing_vector_fails(run_folder, tmp_path):
    folder, names, time, columns = run_folder
    write_netlists(tmp_path)
    keep = [i for i, name in enumerate(names) if name != "v(xdut.xcore.mid)"]
    write_raw(str(tmp_path / "pa_cal.raw"), "synthetic pa_cal record, one vector short",
              ["time"] + [names[i] for i in keep], [time] + [columns[i] for i in keep])
    result = post(tmp_path)
    assert result.returncode != 0
    assert "v(xdut.xcore.mid)" in result.stderr and "make_saves" in result.stderr


def test_unsettled_window_fails(run_folder, tmp_path):
    folder, names, time, columns = run_folder
    write_netlists(tmp_path)
    out = list(columns)
    index = names.index("v(rf_out)")
    drift = np.where((time > 200e-9) & (time < 240e-9), 1 + (time - 200e-9) / 40e-9, 1.0)
    out[index] = columns[index] * drift
    write_raw(str(tmp_path / "pa_cal.raw"), "synthetic pa_cal record, code 4 drifting",
              ["time"] + names, [time] + out)
    result = post(tmp_path)
    assert result.returncode != 0
    assert "code 4" in result.stderr and "not settled" in result.stderr


def test_missing_environment_fails(tmp_path):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, POST], cwd=tmp_path, env=env, capture_output=True, text=True)
    assert result.returncode != 0 and "SIGNOFF_DIR" in result.stderr


def test_unknown_device_type_fails(run_folder, tmp_path):
    folder, names, time, columns = run_folder
    write_netlists(tmp_path, CELLS.replace("xmn pb", "xodd vdd pb vss vss sky130_fd_pr__nfet_20v0 w=30 l=0.5\nxmn pb"))
    write_raw(str(tmp_path / "pa_cal.raw"), "synthetic pa_cal record", ["time"] + names, [time] + columns)
    result = post(tmp_path)
    assert result.returncode != 0 and "=" not in result.stdout
    assert "no operating limit for sky130_fd_pr__nfet_20v0" in result.stderr


def test_missing_limit_class_fails(run_folder, tmp_path):
    folder, names, time, columns = run_folder
    write_netlists(tmp_path, CELLS.replace("xnbuf vdd trk env vss sky130_fd_pr__nfet_03v3_nvt", "rnbuf vdd env"))
    write_raw(str(tmp_path / "pa_cal.raw"), "synthetic pa_cal record", ["time"] + names, [time] + columns)
    result = post(tmp_path)
    assert result.returncode != 0 and "limit class 3v3" in result.stderr


def test_probe_list_covers_the_project():
    devices = stress_devices(project_netlists(ROOT))
    classes = measure.by_class(devices)
    assert sorted(classes) == sorted(measure.CLASS_LIMIT_V)
    assert any(device.model == "sky130_fd_pr__pfet_01v8_hvt" and device.block == "cal_logic" for device in devices)
    saved = set()
    with open(os.path.join(ROOT, "benches", "pa_cal_save.inc")) as handle:
        for line in handle:
            if line.lower().startswith(".save"):
                saved.update(line.lower().split()[1:])
    missing = [name for name in needed_vectors(devices) if name not in saved]
    assert not missing, f"benches/pa_cal_save.inc lacks {missing[:4]}; run make saves"
