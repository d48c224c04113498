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
RAMP_TIME = 3e-6
RAMP_SPAN = 24e-3
CODES = 8
RF_FREQ = 2.44e9
RF_SOURCE_AMP = 0.632  # open-circuit amplitude for 0 dBm into 50 ohm
SETTLE_TIME = 25e-9
TRACK_TIME = 20e-9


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


def envelope_deck(header, netlist, vdd):
    stop = SETTLE_TIME + TRACK_TIME
    return f"""envelope at trk for each bank code
.include {header}
.include {netlist}
.param code=0
.param bit0={{{vdd}*(code-2*floor(code/2))}}
.param bit1={{{vdd}*(floor(code/2)-2*floor(code/4))}}
.param bit2={{{vdd}*floor(code/4)}}

vdd vdd 0 {vdd}
vb0 b0 0 {{bit0}}
vb1 b1 0 {{bit1}}
vb2 b2 0 {{bit2}}

* 0 dbm source with a 200 ps ramp-in
brf rfs 0 v={RF_SOURCE_AMP}*sin(6.283185307*{RF_FREQ}*time)*min(1, time/200p)
rsrc rfs rf_in 50
rload rf_out 0 50

xpas rf_in drv_in drv_out sw_gate drain rf_out vcas vdrv vsw vdd 0 pa_passives
xcore drv_in drv_out sw_gate drain vcas b0 b1 b2 vdd 0 pa_core
xbias vdrv vsw vdet idet vdd 0 beta_bias
* trk follows the detector from the end of the settling time
vrst trk_rst 0 pwl(0 0 {SETTLE_TIME} 0 {SETTLE_TIME + 100e-12} {vdd})
vhen hold_en 0 0
xdet rf_out vdet idet trk_rst hold_en trk hold vdd 0 env_detector
* the comparator, idle in reset, loads trk and hold as in the amplifier
vcmpclk cmpclk 0 0
xcmp trk hold cmpclk cmpout vdd 0 strongarm

.control
set num_threads=1
save v(trk)
foreach k 0 1 2 3 4 5 6 7
  alterparam code=$k
  reset
  tran 5p {stop} 0 10p
  meas tran env find v(trk) at={stop - 20e-12}
  echo "envelope $k $&env" >> envelope.txt
  destroy all
end
.endc
.end
"""


def read_envelope(folder):
    path = folder / "envelope.txt"
    if not path.exists():
        raise BenchError("envelope runs wrote nothing")
    values = {}
    for line in path.read_text().splitlines():
        parts = line.split()
        if len(parts) == 3 and parts[0] == "envelope":
            values[int(parts[1])] = float(parts[2])
    if sorted(values) != list(range(CODES)):
        raise BenchError(f"envelope missing for codes {sorted(set(range(CODES)) - set(values))}")
    return [values[k] for k in range(CODES)]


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
    run_ngspice(envelope_deck(header, netlist, vdd), "offset_envelope")
    envelope = read_envelope(folder)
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
