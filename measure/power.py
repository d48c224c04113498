from dataclasses import dataclass

import numpy as np


class MeasureError(Exception):
    pass


@dataclass
class PowerResult:
    pout_w: float
    pin_w: float
    pdc_w: float
    pae_pct: float
    start: float
    stop: float
    periods: int

    @property
    def pout_dbm(self):
        if self.pout_w <= 0:
            raise MeasureError(f"output power {self.pout_w} W has no dBm value")
        return 10 * np.log10(self.pout_w / 1e-3)


def whole_periods(t0, t1, freq):
    if freq <= 0:
        raise MeasureError(f"carrier frequency {freq} Hz must be positive")
    period = 1.0 / freq
    count = int(np.floor((t1 - t0) / period + 1e-9))
    if count < 1:
        raise MeasureError(f"window {t0:.4g} s to {t1:.4g} s holds no whole period of {freq:.4g} Hz")
    return t0, t0 + count * period, count


def _covered(time, start, stop, freq):
    slack = 1e-6 / freq
    if time[0] > start + slack or time[-1] < stop - slack:
        raise MeasureError(f"record covers {time[0]:.4g} s to {time[-1]:.4g} s, "
                           f"window needs {start:.4g} s to {stop:.4g} s")


def _points_per_period(time, start, stop, count):
    inside = np.count_nonzero((time >= start) & (time <= stop))
    return max(64, int(np.ceil(2 * inside / count)))


def per_period(time, values, freq, t0, t1):
    start, stop, count = whole_periods(t0, t1, freq)
    _covered(time, start, stop, freq)
    points = _points_per_period(time, start, stop, count)
    grid = start + np.arange(count * points) * (stop - start) / (count * points)
    if np.ndim(values) == 0:
        resampled = np.full(grid.size, float(values))
    else:
        resampled = np.interp(grid, time, values)
    return resampled.reshape(count, points), start, stop


def fundamental(time, values, freq, t0, t1):
    # peak amplitude of the carrier, one fft bin per whole period
    block, _, _ = per_period(time, values, freq, t0, t1)
    count = block.shape[0]
    spectrum = np.fft.rfft(block.ravel()) / block.size
    return 2 * abs(spectrum[count])


def _mean_product(time, first, second, freq, t0, t1):
    a, _, _ = per_period(time, first, freq, t0, t1)
    b, _, _ = per_period(time, second, freq, t0, t1)
    return float(np.mean(a * b))


def pae(time, v_out, v_in, i_in, supplies, freq, t0, t1, rl=50.0):
    """i_in flows into the input port; supply currents carry ngspice's
    sign, negative while the source delivers power."""
    _, start, stop = per_period(time, v_out, freq, t0, t1)
    count = int(round((stop - start) * freq))

    amplitude = fundamental(time, v_out, freq, t0, t1)
    pout = amplitude ** 2 / (2 * rl)
    pin = _mean_product(time, v_in, i_in, freq, t0, t1)

    if not supplies:
        raise MeasureError("no supply given")
    pdc = 0.0
    for voltage, current in supplies:
        pdc -= _mean_product(time, voltage, current, freq, t0, t1)
    if pdc <= 0:
        raise MeasureError(f"net supply power is {pdc:.4g} W, zero or negative: the supply "
                           "current sign looks swapped (ngspice reports a delivering source's "
                           "current as negative)")
    return PowerResult(pout, pin, pdc, 100 * (pout - pin) / pdc, start, stop, count)
