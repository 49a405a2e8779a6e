# ==============================================================================
# energy.py  supply energy per bit
# ==============================================================================
import numpy as np


def mean_over(time_s, values, window_s):
    """Time-weighted mean of values over window_s = (start, stop) in s."""
    time_s = np.asarray(time_s, dtype=float)
    values = np.asarray(values, dtype=float)
    start, stop = window_s
    if time_s.ndim != 1 or time_s.shape != values.shape or time_s.size < 2:
        raise ValueError("time and values must be equal 1-D arrays of two or more points")
    if not (np.all(np.isfinite(time_s)) and np.all(np.isfinite(values))):
        raise ValueError("time or values hold NaN or infinity")
    if np.any(np.diff(time_s) < 0):
        raise ValueError("time must not decrease")
    if not (time_s[0] <= start < stop <= time_s[-1]):
        raise ValueError(f"window {start:g} to {stop:g} s is empty or outside the waveform")

    inside = (time_s > start) & (time_s < stop)
    points = np.concatenate(([start], time_s[inside], [stop]))
    samples = np.concatenate(([np.interp(start, time_s, values)], values[inside],
                              [np.interp(stop, time_s, values)]))
    area = np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(points))
    return float(area / (stop - start))


def energy_per_bit_pj(time_s, supply_current_a, supply_v, bit_rate_bps, window_s):
    """Energy per bit (pJ) drawn from one voltage source over window_s.

    supply_current_a is the source's own current as ngspice gives it, which
    is negative while the source delivers power. A window in which the source
    on average absorbs current raises, because a probe of the wrong source or
    sign would otherwise pass as a low energy.
    """
    if not supply_v > 0 or not bit_rate_bps > 0:
        raise ValueError("supply voltage and bit rate must be positive")
    delivered_a = -mean_over(time_s, supply_current_a, window_s)
    if not delivered_a > 0:
        raise ValueError(f"the source absorbs {-delivered_a:.4g} A on average, "
                         "so the current is probed with the wrong sign or on the wrong source")
    return supply_v * delivered_a / bit_rate_bps * 1e12
