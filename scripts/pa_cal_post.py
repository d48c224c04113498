#!/usr/bin/env python3
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import measure  # noqa: E402
from measure.pa_cal import (BIAS_NETS, HIGH_VOLTAGE, INSTANCE, LOW_VOLTAGE, SUPPLIES,  # noqa: E402
                            needed_vectors, nfet_group, run_netlists, stress_devices)

CODES = 8
AFTER_DONE = 20e-9
MIN_WINDOW_PERIODS = 20
GATE_MARGIN = 0.05
BIAS_PERIODS = 10



def code_trace(record, vdd):
    bits = [record[f"v(code{i})"] > vdd / 2 for i in range(3)]
    return bits[0] * 1 + bits[1] * 2 + bits[2] * 4


def code_windows(time, codes, start, stop, freq):
    inside = (time >= start) & (time <= stop)
    windows = {}
    edges = np.nonzero(np.diff(codes))[0]
    bounds = np.concatenate([[0], edges + 1, [len(codes)]])
    for first, last in zip(bounds[:-1], bounds[1:]):
        if not inside[first:last].any():
            continue
        t0 = max(time[first], start)
        t1 = min(time[last - 1] if last == len(codes) else time[last], stop)
        code = int(codes[first])
        # bits switch a little apart, so brief codes between two windows are skipped
        if (t1 - t0) * freq < MIN_WINDOW_PERIODS:
            continue
        if code not in windows or t1 - t0 > windows[code][1] - windows[code][0]:
            windows[code] = (t0, t1)
    missing = [k for k in range(CODES) if k not in windows]
    if missing:
        raise measure.PostError(f"no window found for code {', '.join(map(str, missing))} "
                        f"between enable and done")
    return windows


def power(record, freq, t0, t1):
    return measure.pae(record.time, record["v(rf_out)"], record["v(rf_in)"], -record["i(vin)"],
                       [(record[v], record[i]) for v, i in SUPPLIES], freq, t0, t1)


def run():
    folder = measure.environment("SIGNOFF_DIR")
    vdd = float(measure.environment("SIGNOFF_VDD"))
    freq = float(measure.environment("SIGNOFF_FREQ"))

    record = measure.read_raw(os.path.join(folder, "pa_cal.raw"))
    devices = stress_devices(run_netlists(folder))
    classes = measure.by_class(devices)
    empty = [name for name in measure.CLASS_LIMIT_V if name not in classes]
    if empty:
        raise measure.PostError(f"no device of limit class {', '.join(empty)} found below {INSTANCE}")
    missing = record.missing(needed_vectors(devices))
    if missing:
        shown = ", ".join(missing[:6]) + (" ..." if len(missing) > 6 else "")
        raise measure.PostError(f"{len(missing)} needed vectors are not in {record.path}: {shown} "
                        "(run python3 scripts/make_saves.py to refresh benches/pa_cal_save.inc)")

    time = record.time
    enable = measure.crossing(time, record["v(en)"], vdd / 2)
    done = measure.crossing(time, record["v(done)"], vdd / 2, after=enable)
    calibrated_start = done + AFTER_DONE
    if calibrated_start >= time[-1]:
        raise measure.PostError(f"record ends at {time[-1] * 1e9:.1f} ns, before done + 20 ns")

    codes = code_trace(record, vdd)
    windows = code_windows(time, codes, enable, done, freq)
    figures = {}
    window_pae = []
    for code in range(CODES):
        t0, t1 = windows[code]
        half = (t0 + t1) / 2
        steady, change = measure.settled(time, record["v(rf_out)"], freq, t0, t1)
        if not steady:
            raise measure.PostError(f"code {code} window {t0 * 1e9:.1f} to {t1 * 1e9:.1f} ns has not settled "
                            f"(third and fourth quarters differ by {change:.2f} dB)")
        result = power(record, freq, half, t1)
        window_pae.append(result.pae_pct)
        figures[f"pae_code{code}"] = result.pae_pct
        figures[f"pout_code{code}"] = result.pout_dbm

    # envelope at trk as the comparator saw it, one strobe a window
    trk = record[f"v({INSTANCE}.trk)"]
    strobe = record[f"v({INSTANCE}.cmp_clk)"]
    envelope = []
    for code in range(CODES):
        t0, t1 = windows[code]
        edge = measure.crossing(time, strobe, vdd / 2, after=t0)
        if edge > t1:
            raise measure.PostError(f"no comparator strobe inside the code {code} window")
        envelope.append(float(np.interp(edge, time, trk)))
        figures[f"envelope_code{code}_mv"] = envelope[-1] * 1e3

    after = time >= calibrated_start
    calibrated_codes = np.unique(codes[after])
    if calibrated_codes.size != 1:
        raise measure.PostError(f"code changes after calibration: {calibrated_codes.tolist()}")
    calibrated = power(record, freq, calibrated_start, time[-1])

    settle = measure.settling_time(time, record["v(rf_out)"], freq, enable, time[-1])
    low = nfet_group(devices, LOW_VOLTAGE)
    high = nfet_group(devices, HIGH_VOLTAGE)
    if not low or not high:
        raise measure.PostError(f"found {len(low)} nfet_01v8 and {len(high)} nfet_g5v0d10v5, expected both")
    gate = record[f"v({INSTANCE}.sw_gate)"]
    threshold = record[f"v({INSTANCE}.vsw)"] + GATE_MARGIN
    peak, floor = measure.gate_extremes(time, gate, freq, calibrated_start, time[-1])
    drain = record[f"v({INSTANCE}.drain)"]
    drain_peak = measure.peak_per_period(time, drain, freq, calibrated_start, time[-1])
    at_turn_on, conducting = measure.switching(time, gate, threshold, drain, freq, calibrated_start, time[-1])
    best_code, _ = measure.best(window_pae)

    # bias must not move while the codes are compared; vcas counts from the supply.
    # Each net carries carrier ripple, so it is averaged over the last ten periods.
    def at(name, moment):
        periods, _, _ = measure.per_period(time, record[name], freq, moment - BIAS_PERIODS / freq, moment)
        return float(periods.mean())

    drifts = [abs(at(name, done) - at(name, enable)) for name in BIAS_NETS]
    drifts.append(abs((at("v(vdd)", done) - at(f"v({INSTANCE}.vcas)", done))
                      - (at("v(vdd)", enable) - at(f"v({INSTANCE}.vcas)", enable))))
    for name, drift in zip(BIAS_NETS + ["vdd-vcas"], drifts):
        print(f"bias drift {name} {drift * 1e3:.2f} mV", file=sys.stderr)

    # the worst device of each class goes to the log, beside the figures
    stress = measure.class_stress(devices, record)
    for name, (volts, device, pair) in stress.items():
        print(f"{name} {volts:.3f} V on {measure.worst_node(device, pair)}", file=sys.stderr)

    results = {"code": int(calibrated_codes[0])}
    results.update(figures)
    results.update({
        "pout_dbm": calibrated.pout_dbm,
        "pae_pct": calibrated.pae_pct,
        "pdc_mw": calibrated.pdc_w * 1e3,
        "pae_gap_pct": abs(max(window_pae) - calibrated.pae_pct),
        "best_code": best_code,
        "best_code_margin": min(best_code, CODES - 1 - best_code),
        "pin_mw": calibrated.pin_w * 1e3,
        "bias_drift_mv": max(drifts) * 1e3,
        "latched_shortfall_mv": (max(envelope) - envelope[int(calibrated_codes[0])]) * 1e3,
        "done_ns": (done - enable) * 1e9,
        "settle_ns": (settle - enable) * 1e9,
        "vmax_lv_v": measure.largest_stress(low, record)[0],
        "vmax_hv_v": measure.largest_stress(high, record)[0],
        **{name: volts for name, (volts, _, _) in stress.items()},
        "conduction_deg": measure.conduction_angle(time, gate, threshold, freq, calibrated_start, time[-1]),
        "gate_peak_v": peak,
        "gate_floor_v": floor,
        "class_e_peak": drain_peak / vdd,
        "drain_turn_on_ratio": at_turn_on / vdd,
        "drain_conducting_v": conducting,
    })
    return results


if __name__ == "__main__":
    sys.exit(measure.report("pa_cal_post", run))
