#!/usr/bin/env python3
"""Switch gate, drain and output over three carrier periods after calibration, from a pa_cal run."""
import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import measure  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="pa_cal run folder that holds pa_cal.raw")
    parser.add_argument("--freq", type=float, default=2.40e9)
    parser.add_argument("--start", type=float, default=580e-9, help="first period shown, s")
    parser.add_argument("--output", default="doc/pa_cal_waveforms.png")
    parser.add_argument("--netlist", default="extracted core", help="what the run simulated, for the title")
    options = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    record = measure.read_raw(os.path.join(options.run, "pa_cal.raw"))
    time = record.time
    stop = options.start + 3 / options.freq
    if stop > time[-1]:
        sys.exit(f"plot_waveforms: the record ends at {time[-1] * 1e9:.1f} ns")
    shown = (time >= options.start) & (time <= stop)
    picoseconds = (time[shown] - options.start) * 1e12

    figure, (gate, drain) = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True)
    gate.plot(picoseconds, record["v(xdut.sw_gate)"][shown], label="sw_gate")
    gate.plot(picoseconds, record["v(xdut.vsw)"][shown] + 0.05, "--", linewidth=0.8, label="vsw + 50 mV")
    gate.set_ylabel("V")
    gate.legend(loc="upper right", fontsize=8)
    drain.plot(picoseconds, record["v(xdut.drain)"][shown], label="drain")
    drain.plot(picoseconds, record["v(xdut.xcore.mid)"][shown], label="mid")
    drain.plot(picoseconds, record["v(rf_out)"][shown], label="rf_out")
    drain.set_ylabel("V")
    drain.set_xlabel("time (ps)")
    drain.legend(loc="upper right", fontsize=8)
    for axis in (gate, drain):
        axis.grid(alpha=0.3)
    corner = os.path.basename(os.path.normpath(options.run)).split("_freq")[0]
    figure.suptitle(f"pa_cal, {options.netlist}, {corner}, {options.freq / 1e9:.2f} GHz, after calibration", fontsize=9)
    figure.tight_layout()
    figure.savefig(options.output, dpi=80)


if __name__ == "__main__":
    main()
