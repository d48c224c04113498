#!/usr/bin/env python3
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import measure  # noqa: E402
from measure.pa_cal import HIGH_VOLTAGE, LOW_VOLTAGE  # noqa: E402

CORE = "pa_core"
INSTANCE = "xdut"
PORTS = ["drv_in", "drv_out", "sw_gate", "drain", "vcas", "b0", "b1", "b2", "vdd", "0"]
NATIVE = "sky130_fd_pr__nfet_05v0_nvt"
PERIODS = 10
GATE_MARGIN = 0.05
SETTLE_WINDOW = 20e-9
SETTLE_LIMIT_MV = 10



def carrier(folder):
    """The run's carrier frequency: signoff's own when a row sets it, else the last .param
    line of the deck that was run."""
    if os.environ.get("SIGNOFF_FREQ"):
        return float(os.environ["SIGNOFF_FREQ"])
    deck = os.path.join(folder, "run.sp")
    if not os.path.exists(deck):
        raise measure.PostError(f"SIGNOFF_FREQ is not set and {deck} is missing")
    value = None
    for line in open(deck):
        words = line.split()
        if words and words[0].lower() == ".param":
            for word in words[1:]:
                name, _, text = word.partition("=")
                if name.lower() == "freq":
                    value = text
    if value is None:
        raise measure.PostError(f"SIGNOFF_FREQ is not set and {deck} sets no freq")
    try:
        return float(value)
    except ValueError:
        raise measure.PostError(f"freq = {value} in {deck} is not a number") from None


def run():
    folder = measure.environment("SIGNOFF_DIR")
    vdd = float(measure.environment("SIGNOFF_VDD"))
    freq = carrier(folder)

    record = measure.read_raw(os.path.join(folder, "core_static.raw"))
    cells = measure.parse_subcircuits([os.path.join(folder, "cells.spice")])
    devices = measure.flatten(cells, CORE, INSTANCE, PORTS, None)
    # a device type without a limit fails here, before any figure is taken
    measure.by_class(devices)
    groups = {model: [d for d in devices if d.model == model] for model in (LOW_VOLTAGE, HIGH_VOLTAGE, NATIVE)}
    if not groups[LOW_VOLTAGE] or not groups[HIGH_VOLTAGE]:
        raise measure.PostError(f"found {len(groups[LOW_VOLTAGE])} nfet_01v8 and {len(groups[HIGH_VOLTAGE])} "
                        f"nfet_g5v0d10v5 in {CORE}, expected both")
    needed = ["v(rf_out)", "v(rf_in)", "v(src_on)", "v(vdd)", "i(vdd)", "v(drain)", "v(sw_gate)", "v(vcas)",
              "v(vsw)", f"v({INSTANCE}.mid)"]
    for device in devices:
        needed += [f"v({node})" for node in (device.drain, device.gate, device.source) if node != "0"]
    missing = record.missing(sorted(set(needed)))
    if missing:
        raise measure.PostError(f"{len(missing)} needed vectors are not in {record.path}: {', '.join(missing[:6])}")

    time = record.time
    t1 = time[-1]
    t0 = t1 - PERIODS / freq
    input_current = (record["v(src_on)"] - record["v(rf_in)"]) / 50
    supplies = [(record["v(vdd)"], record["i(vdd)"])]
    # the vcas sweep forces the cascode gate, and that source's power counts too
    if "i(vcas_force)" in record:
        supplies.append((record["v(vcas)"], record["i(vcas_force)"]))
    power = measure.pae(time, record["v(rf_out)"], record["v(rf_in)"], input_current, supplies, freq, t0, t1)

    vcas_block, _, _ = measure.per_period(time, record["v(vcas)"], freq, t0, t1)

    vcas_move_mv = measure.settle_move(time, record["v(vcas)"], freq, t1, SETTLE_WINDOW) * 1e3
    if vcas_move_mv > SETTLE_LIMIT_MV:
        raise measure.PostError(f"vcas still moves by {vcas_move_mv:.1f} mV over the last "
                                f"{SETTLE_WINDOW * 1e9:.0f} ns, over {SETTLE_LIMIT_MV} mV, so the run is too short")
    mid = record[f"v({INSTANCE}.mid)"]
    gate = record["v(sw_gate)"]
    drain = record["v(drain)"]
    steady = (time >= t0) & (time <= t1)
    threshold = record["v(vsw)"] + GATE_MARGIN
    at_turn_on, conducting = measure.switching(time, gate, threshold, drain, freq, t0, t1)
    peak, floor = measure.gate_extremes(time, gate, freq, t0, t1)

    results = {
        "pout_dbm": power.pout_dbm,
        "pae_pct": power.pae_pct,
        "vcas_v": float(vcas_block.mean()),
        "vcas_ripple_mv": float(np.mean(vcas_block.max(axis=1) - vcas_block.min(axis=1))) * 1e3,
        "vcas_move_mv": vcas_move_mv,
        "mid_peak_v": float(mid[steady].max()),
        "switch_drain_gate_v": float((mid - gate)[steady].max()),
        "gate_peak_v": peak,
        "gate_floor_v": floor,
        "conduction_deg": measure.conduction_angle(time, gate, threshold, freq, t0, t1),
        "drain_peak_ratio": measure.peak_per_period(time, drain, freq, t0, t1) / vdd,
        "drain_turn_on_v": at_turn_on,
        "drain_conducting_v": conducting,
        "vmax_lv_v": measure.largest_stress(groups[LOW_VOLTAGE], record)[0],
        "vmax_hv_v": measure.largest_stress(groups[HIGH_VOLTAGE], record)[0],
    }
    if groups[NATIVE]:
        results["vmax_native_v"] = measure.largest_stress(groups[NATIVE], record)[0]
    results.update({name: volts for name, (volts, _, _) in measure.class_stress(devices, record).items()})
    return results


if __name__ == "__main__":
    sys.exit(measure.report("core_static_post", run))
