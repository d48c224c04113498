import numpy as np

from .power import MeasureError, fundamental, per_period


def best(values):
    values = list(values)
    if not values:
        raise MeasureError("no values to choose from")
    index = int(np.argmax(values))
    return index, values[index]


def largest_stress(devices, record):
    """Largest |Vds|, |Vgs| or |Vgd| over time, as (volts, device, pair)."""
    if not devices:
        raise MeasureError("no devices to check")
    worst = (-1.0, None, None)
    for device in devices:
        drain, gate, source = (record[f"v({node})"] for node in (device.drain, device.gate, device.source))
        for pair, difference in (("vds", drain - source), ("vgs", gate - source), ("vgd", gate - drain)):
            peak = float(np.max(np.abs(difference)))
            if peak > worst[0]:
                worst = (peak, device, pair)
    return worst


def conduction_angle(time, gate, threshold, freq, t0, t1):
    gate_block, _, _ = per_period(time, gate, freq, t0, t1)
    threshold_block, _, _ = per_period(time, threshold, freq, t0, t1)
    share = np.mean(gate_block > threshold_block, axis=1)
    return float(np.mean(share) * 360.0)


def gate_extremes(time, gate, freq, t0, t1):
    block, _, _ = per_period(time, gate, freq, t0, t1)
    return float(np.mean(block.max(axis=1))), float(np.mean(block.min(axis=1)))


def switching(time, gate, threshold, drain, freq, t0, t1):
    """Drain at each switch turn-on (the gate rising through its threshold) and the drain's
    mean while the gate is above it, averaged over whole periods."""
    gate_block, _, _ = per_period(time, gate, freq, t0, t1)
    threshold_block, _, _ = per_period(time, threshold, freq, t0, t1)
    drain_block, _, _ = per_period(time, drain, freq, t0, t1)
    on = gate_block > threshold_block
    if not on.any():
        raise MeasureError("the switch gate never crosses its threshold")
    if on.all():
        raise MeasureError("the switch gate never falls under its threshold")
    flat_on = on.ravel()
    overdrive = (gate_block - threshold_block).ravel()
    flat_drain = drain_block.ravel()
    rising = np.nonzero(~flat_on[:-1] & flat_on[1:])[0]
    if rising.size == 0:
        raise MeasureError("no switch turn-on inside the window")
    fraction = -overdrive[rising] / (overdrive[rising + 1] - overdrive[rising])
    at_turn_on = flat_drain[rising] + fraction * (flat_drain[rising + 1] - flat_drain[rising])
    return float(np.mean(at_turn_on)), float(np.mean(drain_block[on]))


def peak_per_period(time, values, freq, t0, t1):
    block, _, _ = per_period(time, values, freq, t0, t1)
    return float(np.mean(block.max(axis=1)))


def curvature(envelope, k=None):
    """E(k) - (E(k-1) + E(k+1)) / 2 around the best code, or the single
    step to the neighbour at either end of the range."""
    envelope = list(envelope)
    if len(envelope) < 2:
        raise MeasureError("curvature needs at least two codes")
    if k is None:
        k, _ = best(envelope)
    last = len(envelope) - 1
    if k == 0:
        return abs(envelope[0] - envelope[1])
    if k == last:
        return abs(envelope[last] - envelope[last - 1])
    return envelope[k] - (envelope[k - 1] + envelope[k + 1]) / 2


def settled(time, values, freq, t0, t1, tolerance_db=0.1):
    """Compares the fundamental of the window's third and fourth quarters."""
    quarter = (t1 - t0) / 4
    third = fundamental(time, values, freq, t0 + 2 * quarter, t0 + 3 * quarter)
    fourth = fundamental(time, values, freq, t0 + 3 * quarter, t1)
    if third <= 0 or fourth <= 0:
        return False, float("inf")
    change = abs(20 * np.log10(fourth / third))
    return change <= tolerance_db, change


def settling_time(time, values, freq, t0, t1, tolerance_db=1.0, final_periods=10):
    """Start of the run of periods, up to t1, whose amplitude stays within
    tolerance_db of the mean amplitude of the last final_periods periods."""
    block, start, stop = per_period(time, values, freq, t0, t1)
    count, points = block.shape
    if count < final_periods:
        raise MeasureError(f"settling needs at least {final_periods} periods, window holds {count}")
    bins = np.fft.rfft(block, axis=1)[:, 1]
    amplitude = 2 * np.abs(bins) / points
    final = np.mean(amplitude[-final_periods:])
    if final <= 0:
        raise MeasureError("output amplitude is zero at the end of the record")
    with np.errstate(divide="ignore"):
        error = np.abs(20 * np.log10(amplitude / final))
    outside = np.nonzero(error > tolerance_db)[0]
    first_good = 0 if outside.size == 0 else outside[-1] + 1
    return start + first_good / freq


def crossing(time, values, level, rising=True, after=None):
    values = np.asarray(values)
    above = values > level
    if rising:
        edges = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        edges = np.nonzero(above[:-1] & ~above[1:])[0]
    if after is not None:
        edges = edges[time[edges + 1] > after]
    if edges.size == 0:
        kind = "rising" if rising else "falling"
        raise MeasureError(f"no {kind} crossing of {level:.4g}" + (f" after {after:.4g} s" if after else ""))
    i = edges[0]
    fraction = (level - values[i]) / (values[i + 1] - values[i])
    return float(time[i] + fraction * (time[i + 1] - time[i]))


__all__ = ["best", "largest_stress", "conduction_angle", "gate_extremes", "switching", "peak_per_period", "curvature",
           "settled", "settling_time", "crossing"]


def settle_move(time, values, freq, t1, window):
    """Largest move of the per-period mean of values over the window that ends at t1, so that
    carrier ripple does not count."""
    blocks, _, _ = per_period(time, values, freq, t1 - window, t1)
    means = blocks.mean(axis=1)
    return float(means.max() - means.min())
