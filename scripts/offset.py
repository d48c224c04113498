#!/usr/bin/env python3
"""Comparator offset against the envelope curvature at trk, for one mismatch sample."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import measure  # noqa: E402

CLOCK_PERIOD = 10e-9
CLOCK_DELAY = 5e-9
RAMP_TIME = 1.0e-6
RAMP_SPAN = 12e-3
CODES = 8
RF_FREQ = 2.44e9
RF_SOURCE_AMP = 0.632  # open-circuit amplitude for 0 dBm into 50 ohm
# vcas starts at vdd + 0.75 V, near its charged level at tt, rather than at the supply, so the
# first code is held only 120 ns; read_envelope still fails the run if vcas moves by more than
# VCAS_MOVE_LIMIT over the 20 ns before any reading (0.85 mV in sample 28 at tt, where a start
# at the supply and a 250 ns first hold left 2.1 mV)
VCAS_START_ABOVE_VDD = 0.75
FIRST_HOLD = 120e-9
CODE_HOLD = 40e-9
READ_TIME = 10e-9
VCAS_WINDOW = 20e-9
VCAS_MOVE_LIMIT = 10e-3


class BenchError(Exception):
    pass


def flip_offset(time, diff, out, vdd):
    """Mean input difference at which out flips, from an up and a down ramp."""
    edges = CLOCK_DELAY + CLOCK_PERIOD * np.arange(int((time[-1] - CLOCK_DELAY) / CLOCK_PERIOD))
    sample_diff = np.interp(edges - 0.2e-9, time, diff)
    # out is read half a period after each rising edge, while clk is still high
    sample_out = np.interp(edges + 0.5 * CLOCK_PERIOD - 0.3e-9, time, out) > 0.5 * vdd
    middle = RAMP_TIME + CLOCK_DELAY
    up = edges < middle
    flips = []
    for mask, new_state in ((up, True), (~up, False)):
        states = sample_out[mask]
        diffs = sample_diff[mask]
        change = np.nonzero(states[1:] != states[:-1])[0]
        if len(change) != 1 or states[change[0] + 1] != new_state:
            raise BenchError(f"expected one flip to {int(new_state)}, saw {len(change)}")
        k = change[0]
        flips.append(0.5 * (diffs[k] + diffs[k + 1]))
    return 0.5 * (flips[0] + flips[1])


def run_ngspice(deck, name):
    path = Path(os.environ["SIGNOFF_DIR"]) / f"{name}.sp"
    path.write_text(deck)
    log = path.with_suffix(".log")
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True,
                            cwd=path.parent)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {path.name} (exit {result.returncode}), see {log}")
    for line in (result.stdout + result.stderr).splitlines():
        if line.lower().startswith(("error", "fatal")) or "simulation(s) aborted" in line:
            raise BenchError(f"ngspice reported '{line.strip()}' on {path.name}")
    return path.parent


def offset_deck(header, netlist, vdd, common_mode):
    stop = 2 * RAMP_TIME + 2 * CLOCK_DELAY
    t1 = CLOCK_DELAY
    t2 = t1 + RAMP_TIME
    t3 = t2 + RAMP_TIME
    half = RAMP_SPAN / 2
    return f"""comparator offset from slow differential ramps
.include {header}
.include {netlist}

vdd vdd 0 {vdd}
vtrk trks 0 pwl(0 {common_mode - half / 2} {t1} {common_mode - half / 2} {t2} {common_mode + half / 2} {t3} {common_mode - half / 2})
vhold holds 0 pwl(0 {common_mode + half / 2} {t1} {common_mode + half / 2} {t2} {common_mode - half / 2} {t3} {common_mode + half / 2})
* 20 kohm, because the pair's gate charge swings each strobe and a larger
* source resistance turns that into a standing shift across the ramp
rtrk trks trk 20k
rhold holds hold 20k

* detector idle, its follower off
rrf rf_out 0 50
vdet vdet 0 0
vrst trk_rst 0 0
vhen hold_en 0 0
xdet rf_out vdet idet trk_rst hold_en trk hold vdd 0 env_detector

vclk clks 0 pulse(0 {vdd} {CLOCK_DELAY} 100p 100p {CLOCK_PERIOD / 2 - 100e-12} {CLOCK_PERIOD})
rclk clks clk 50
xcmp trk hold clk out vdd 0 strongarm
cout out 0 5f

.control
set num_threads=1
save v(trk) v(hold) v(out)
tran 20p {stop} 0 50p
let diff = v(trk) - v(hold)
wrdata ramp.txt diff v(out)
.endc
.end
"""


def code_steps(vdd):
    """PWL points for the three bank bits, code 0 for the first hold and then each code in turn."""
    starts = [0.0] + [FIRST_HOLD + CODE_HOLD * (k - 1) for k in range(1, CODES)]
    bits = []
    for bit in range(3):
        points = []
        for code, start in enumerate(starts):
            level = vdd * ((code >> bit) & 1)
            if code == 0:
                points.append(f"0 {level}")
            else:
                points.append(f"{start:.6g} {points[-1].split()[1]}")
                points.append(f"{start + 100e-12:.6g} {level}")
        bits.append(" ".join(points))
    readings = [start + (FIRST_HOLD if code == 0 else CODE_HOLD) for code, start in enumerate(starts)]
    return bits, readings


def envelope_deck(header, netlist, vdd):
    bits, readings = code_steps(vdd)
    stop = readings[-1]
    return f"""envelope at trk for each bank code, stepped as the calibration does
.include {header}
.include {netlist}

vdd vdd 0 {vdd}
.ic v(vcas)={vdd + VCAS_START_ABOVE_VDD}
vb0 b0 0 pwl({bits[0]})
vb1 b1 0 pwl({bits[1]})
vb2 b2 0 pwl({bits[2]})

* 0 dbm source with a 200 ps ramp-in
brf rfs 0 v={RF_SOURCE_AMP}*sin(6.283185307*{RF_FREQ}*time)*min(1, time/200p)
rsrc rfs rf_in 50
rload rf_out 0 50

xpas rf_in drv_in drv_out sw_gate drain rf_out vcas vdrv vsw vdd 0 pa_passives
xcore drv_in drv_out sw_gate drain vcas b0 b1 b2 vdd 0 pa_core
xbias vdrv vsw vdet idet vdd 0 beta_bias
vrst trk_rst 0 {vdd}
vhen hold_en 0 0
xdet rf_out vdet idet trk_rst hold_en trk hold vdd 0 env_detector
* the comparator, idle in reset, loads trk and hold as in the amplifier
vcmpclk cmpclk 0 0
xcmp trk hold cmpclk cmpout vdd 0 strongarm

.options klu

.control
set num_threads=1
save v(trk) v(vcas)
tran 5p {stop} 0 10p
wrdata envelope.txt v(trk) v(vcas)
.endc
.end
""", readings


def read_envelope(folder, readings):
    path = folder / "envelope.txt"
    if not path.exists():
        raise BenchError("envelope run wrote nothing")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] < 4:
        raise BenchError("envelope data is garbled")
    time, trk, vcas = data[:, 0], data[:, 1], data[:, 3]
    if time[-1] < readings[-1] - 1e-12:
        raise BenchError(f"envelope run stopped at {time[-1] * 1e9:.1f} ns")

    # trk over the last whole carrier periods before each reading
    periods = np.floor(READ_TIME * RF_FREQ) / RF_FREQ
    envelope = []
    moves = []
    for reading in readings:
        inside = (time >= reading - periods) & (time <= reading)
        if np.count_nonzero(inside) < 10:
            raise BenchError(f"too few points before {reading * 1e9:.1f} ns")
        envelope.append(float(np.trapezoid(trk[inside], time[inside]) / (time[inside][-1] - time[inside][0])))
        moves.append(measure.settle_move(time, vcas, RF_FREQ, reading, VCAS_WINDOW))
    return envelope, max(moves)


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    folder = Path(os.environ["SIGNOFF_DIR"])

    for cell in ("pa_core", "pa_passives"):
        source = Path("circuits") / f"{cell}.sp"
        if not source.exists() or source.stat().st_size == 0:
            raise BenchError(f"{source} is missing or empty")

    envelope_file = folder / "envelope.txt"
    if envelope_file.exists():
        envelope_file.unlink()
    deck, readings = envelope_deck(header, netlist, vdd)
    run_ngspice(deck, "offset_envelope")
    envelope, largest_move = read_envelope(folder, readings)
    print(f"vcas_move_mv = {largest_move * 1e3:.3f}")
    if largest_move > VCAS_MOVE_LIMIT:
        raise BenchError(f"vcas still moves by {largest_move * 1e3:.1f} mV in the last "
                         f"{VCAS_WINDOW * 1e9:.0f} ns before a reading")
    best, _ = measure.best(envelope)
    curvature = measure.curvature(envelope, best)
    if curvature <= 0:
        raise BenchError(f"curvature {curvature * 1e3:.3f} mV at code {best} is not positive")

    # the ramps sit at the envelope of the best code, where the comparator decides
    run_ngspice(offset_deck(header, netlist, vdd, envelope[best]), "offset_ramp")
    data = np.loadtxt(folder / "ramp.txt")
    if data.ndim != 2 or data.shape[1] < 4:
        raise BenchError("ramp data is garbled")
    offset = flip_offset(data[:, 0], data[:, 1], data[:, 3], vdd)

    for k, value in enumerate(envelope):
        print(f"envelope_code{k}_v = {value:.6f}")
    print(f"best_code = {best}")
    print(f"common_mode_v = {envelope[best]:.4f}")
    print(f"offset_mv = {offset * 1e3:.4f}")
    print(f"curvature_mv = {curvature * 1e3:.4f}")
    print(f"offset_to_step = {abs(offset) / curvature:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, KeyError, OSError, ValueError) as error:
        print(f"offset: {error}", file=sys.stderr)
        sys.exit(1)
