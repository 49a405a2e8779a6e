# ==============================================================================
# eye.py  inner eye of a differential NRZ waveform
# ==============================================================================
from dataclasses import dataclass

import numpy as np


@dataclass(frozen=True)
class Eye:
    height_v: float          # largest inner opening, negative when closed
    width_ui: float          # open span around the best phase
    best_phase_ui: float     # phase of the largest opening from the bit centre
    bit0_centre_s: float     # centre of bit 0, given or found
    bits_used: int
    phases_ui: np.ndarray
    openings_v: np.ndarray


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------
def _check_inputs(time_s, diff_v, ui_s, window_s, bits):
    time_s = np.asarray(time_s, dtype=float)
    diff_v = np.asarray(diff_v, dtype=float)
    bits = np.asarray(bits)
    if time_s.ndim != 1 or time_s.shape != diff_v.shape or time_s.size < 2:
        raise ValueError("time and waveform must be equal 1-D arrays of two or more points")
    if not (np.all(np.isfinite(time_s)) and np.all(np.isfinite(diff_v))):
        raise ValueError("waveform or time holds NaN or infinity")
    if np.any(np.diff(time_s) < 0):
        raise ValueError("time must not decrease")
    if not ui_s > 0:
        raise ValueError(f"bit period must be positive, got {ui_s}")
    start, stop = window_s
    if not (time_s[0] <= start < stop <= time_s[-1]):
        raise ValueError(f"window {start:g} to {stop:g} s is empty or outside the waveform")
    if bits.ndim != 1 or bits.size == 0 or not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must be a non-empty sequence of 0 and 1")
    return time_s, diff_v, bits.astype(bool)


def _usable(bit0_centre_s, ui_s, window_s, count):
    # A bit is folded only if the whole +-1 UI span around its centre lies in
    # the window, so every phase sees the same set of bits.
    centres = bit0_centre_s + ui_s * np.arange(count)
    return (centres - ui_s >= window_s[0]) & (centres + ui_s <= window_s[1])


# ------------------------------------------------------------------------------
# Folding
# ------------------------------------------------------------------------------
def _openings(time_s, diff_v, ui_s, window_s, bits, bit0_centre_s, phases_ui):
    used = _usable(bit0_centre_s, ui_s, window_s, bits.size)
    ones = used & bits
    zeros = used & ~bits
    if not ones.any() or not zeros.any():
        raise ValueError("the window holds no complete 1 bit or no complete 0 bit")

    centres = bit0_centre_s + ui_s * np.arange(bits.size)
    instants = centres[None, :] + ui_s * np.asarray(phases_ui)[:, None]
    samples = np.interp(instants, time_s, diff_v)
    low_one = np.where(ones, samples, np.inf).min(axis=1)
    high_zero = np.where(zeros, samples, -np.inf).max(axis=1)
    return low_one - high_zero, int(used.sum())


def _centre_opening(time_s, diff_v, ui_s, window_s, bits, bit0_centre_s):
    try:
        return _openings(time_s, diff_v, ui_s, window_s, bits, bit0_centre_s, [0.0])[0][0]
    except ValueError:
        return -np.inf


def _peak(values, tolerance):
    # Take the middle of a flat maximum, so a flat-topped eye is centred.
    first = int(np.argmax(values))
    level = values[first] - tolerance
    last = first
    while last + 1 < values.size and values[last + 1] >= level:
        last += 1
    return (first + last) // 2


def _crossing(phases_ui, openings_v, inside, outside, level):
    fraction = (level - openings_v[outside]) / (openings_v[inside] - openings_v[outside])
    return phases_ui[outside] + fraction * (phases_ui[inside] - phases_ui[outside])


def _open_span(phases_ui, openings_v, best, level):
    """Phases (UI) where the opening around best falls to level, or None if shut."""
    if openings_v[best] <= level:
        return None
    left = best
    while left > 0 and openings_v[left - 1] > level:
        left -= 1
    right = best
    while right + 1 < openings_v.size and openings_v[right + 1] > level:
        right += 1
    if left == 0 or right == openings_v.size - 1:
        raise ValueError("the eye does not close within 1 UI of its centre, so bits and waveform disagree")
    return (_crossing(phases_ui, openings_v, left, left - 1, level),
            _crossing(phases_ui, openings_v, right, right + 1, level))


def _fold(time_s, diff_v, ui_s, window_s, bits, bit0_centre_s, steps_per_ui, level, tolerance):
    phases_ui = np.arange(-steps_per_ui, steps_per_ui) / steps_per_ui
    openings_v, used = _openings(time_s, diff_v, ui_s, window_s, bits, bit0_centre_s, phases_ui)
    inner_start = steps_per_ui // 2
    inner_stop = steps_per_ui + steps_per_ui // 2
    best = inner_start + _peak(openings_v[inner_start:inner_stop], tolerance)
    span = _open_span(phases_ui, openings_v, best, level)
    return phases_ui, openings_v, used, best, span


# ------------------------------------------------------------------------------
# Eye
# ------------------------------------------------------------------------------
def measure_eye(time_s, diff_v, ui_s, window_s, bits, bit0_centre_s=None, search_s=None,
                steps_per_ui=64, margin_v=0.0):
    """Fold diff_v over the bits sent and return the inner Eye.

    Bit k is centred at bit0_centre_s + k * ui_s. Without bit0_centre_s the
    centre is searched over search_s = (earliest, latest) in steps of
    ui_s / steps_per_ui for the largest opening, then set to the middle of
    the open span. The width counts the phases whose opening exceeds
    margin_v (V).
    """
    time_s, diff_v, bits = _check_inputs(time_s, diff_v, ui_s, window_s, bits)
    if int(steps_per_ui) != steps_per_ui or steps_per_ui < 4:
        raise ValueError(f"steps_per_ui must be an integer of 4 or more, got {steps_per_ui}")
    tolerance = 1e-9 * max(float(np.abs(diff_v).max()), 1e-12)

    # delay search
    searched = bit0_centre_s is None
    if searched:
        if search_s is None or not search_s[0] < search_s[1]:
            raise ValueError("give bit0_centre_s or a search range (earliest, latest)")
        candidates = np.arange(search_s[0], search_s[1], ui_s / steps_per_ui)
        scores = np.array([_centre_opening(time_s, diff_v, ui_s, window_s, bits, centre)
                           for centre in candidates])
        if not np.isfinite(scores).any():
            raise ValueError("no centre in the search range leaves both 1 and 0 bits in the window")
        bit0_centre_s = float(candidates[_peak(scores, tolerance)])

    # fold over +-1 UI, best phase within +-0.5 UI
    level = margin_v + tolerance
    fold = (time_s, diff_v, ui_s, window_s, bits)
    phases_ui, openings_v, used, best, span = _fold(*fold, bit0_centre_s, steps_per_ui, level, tolerance)

    # A settling eye opens widest late in the bit, so a searched centre is
    # moved from the widest opening to the middle of the open span.
    if searched and span is not None:
        bit0_centre_s += ui_s * 0.5 * (span[0] + span[1])
        phases_ui, openings_v, used, best, span = _fold(*fold, bit0_centre_s, steps_per_ui, level, tolerance)

    width_ui = 0.0 if span is None else span[1] - span[0]
    return Eye(height_v=float(openings_v[best]), width_ui=float(width_ui),
               best_phase_ui=float(phases_ui[best]), bit0_centre_s=float(bit0_centre_s),
               bits_used=used, phases_ui=phases_ui, openings_v=openings_v)
