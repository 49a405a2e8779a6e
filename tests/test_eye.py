# ==============================================================================
# test_eye.py  inner eye on synthetic NRZ
# ==============================================================================
import numpy as np
import pytest

from hakro.eye import measure_eye
from hakro.raw import read_raw

UI_S = 800e-12
START_S = 1e-9
COUNT = 200
RISE_S = 200e-12


def random_bits(seed=7, count=COUNT):
    return np.random.default_rng(seed).integers(0, 2, count)


def nrz(bits, one_v=0.2, zero_v=-0.2, rise_s=RISE_S, shifts_s=None, levels_v=None):
    """Piecewise-linear NRZ with linear edges centred on each bit boundary."""
    levels = np.where(np.asarray(bits) == 1, one_v, zero_v) if levels_v is None else np.asarray(levels_v)
    shifts = np.zeros(len(bits)) if shifts_s is None else shifts_s
    times, volts = [0.0], [levels[0]]
    for k in range(1, len(bits)):
        boundary = START_S + k * UI_S + shifts[k]
        times += [boundary - rise_s / 2, boundary + rise_s / 2]
        volts += [levels[k - 1], levels[k]]
    times.append(START_S + (len(bits) + 1) * UI_S)
    volts.append(levels[-1])
    return np.array(times), np.array(volts)


WINDOW_S = (START_S, START_S + COUNT * UI_S)
CENTRE_S = START_S + UI_S / 2


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
def test_flat_top_height_and_width():
    bits = random_bits()
    time, volts = nrz(bits, one_v=0.15, zero_v=-0.15)
    eye = measure_eye(time, volts, UI_S, WINDOW_S, bits, bit0_centre_s=CENTRE_S)
    assert eye.height_v == pytest.approx(0.30, abs=1e-9)
    # jitter-free crossings all fall on the boundary, so the inner eye spans 1 UI
    assert eye.width_ui == pytest.approx(1.0, abs=1e-6)
    assert eye.best_phase_ui == pytest.approx(0.0, abs=1 / 64)
    assert eye.bits_used == COUNT - 2


@pytest.mark.parametrize("fraction", [0.5, 1 - 1e-9])
def test_width_above_margin_follows_rise_time(fraction):
    bits = random_bits()
    time, volts = nrz(bits, one_v=0.2, zero_v=-0.2)
    eye = measure_eye(time, volts, UI_S, WINDOW_S, bits, bit0_centre_s=CENTRE_S, margin_v=0.4 * fraction)
    # near full height the open span is the flat top, 1 UI less the rise time
    assert eye.width_ui == pytest.approx(1 - fraction * RISE_S / UI_S, abs=1e-5)


def test_width_with_edge_jitter():
    bits = random_bits()
    shifts = 0.1 * UI_S * np.where(np.random.default_rng(3).integers(0, 2, COUNT) == 1, 1, -1)
    time, volts = nrz(bits, shifts_s=shifts)
    eye = measure_eye(time, volts, UI_S, WINDOW_S, bits, bit0_centre_s=CENTRE_S)
    assert eye.width_ui == pytest.approx(0.8, abs=1e-6)
    assert eye.height_v == pytest.approx(0.4, abs=1e-9)


def test_non_uniform_steps():
    bits = random_bits()
    time, volts = nrz(bits)
    dense = np.sort(np.random.default_rng(5).uniform(time[0], time[-1], 60000))
    dense = np.concatenate(([time[0]], dense, [time[-1]]))
    eye = measure_eye(dense, np.interp(dense, time, volts), UI_S, WINDOW_S, bits, bit0_centre_s=CENTRE_S)
    assert eye.height_v == pytest.approx(0.4, abs=0.005)
    assert eye.width_ui == pytest.approx(1.0, abs=0.02)


def test_best_phase_sign():
    # edges almost a whole UI long make a diamond eye that peaks at the true centre
    bits = random_bits()
    time, volts = nrz(bits, rise_s=0.99 * UI_S)
    early = measure_eye(time, volts, UI_S, WINDOW_S, bits, bit0_centre_s=CENTRE_S - 0.25 * UI_S)
    late = measure_eye(time, volts, UI_S, WINDOW_S, bits, bit0_centre_s=CENTRE_S + 0.25 * UI_S)
    assert early.best_phase_ui == pytest.approx(0.25, abs=1 / 64)
    assert late.best_phase_ui == pytest.approx(-0.25, abs=1 / 64)
    assert early.height_v == pytest.approx(0.4, abs=1e-9)


def test_centre_search():
    bits = random_bits()
    time, volts = nrz(bits)
    eye = measure_eye(time, volts, UI_S, WINDOW_S, bits, search_s=(0.0, START_S + 3 * UI_S))
    assert eye.bit0_centre_s == pytest.approx(CENTRE_S, abs=UI_S / 64)
    assert eye.height_v == pytest.approx(0.4, abs=1e-9)
    assert eye.width_ui == pytest.approx(1.0, abs=1e-6)


def test_simulated_rc(run_deck, tmp_path):
    # a 20 ps RC settles far inside each 800 ps bit, so the flat top is 300 mV
    time, vectors = read_raw(run_deck("meas_nrz.sp", tmp_path) / "meas_nrz.raw", ["v(out)"])
    bits = [1, 1, 0, 1, 0, 0, 1, 1, 1, 0, 0, 0, 1, 0, 1, 0]
    window_s = (1e-9, 1e-9 + 16 * UI_S)
    eye = measure_eye(time, vectors["v(out)"], UI_S, window_s, bits, search_s=(0.5e-9, 2.5e-9))
    assert eye.height_v == pytest.approx(0.30, abs=1e-4)
    assert eye.width_ui == pytest.approx(1.0, abs=0.02)
    # the RC delays a 60 ps ramp by 14 to 20 ps
    assert eye.bit0_centre_s == pytest.approx(1.417e-9, abs=4e-12)
    assert eye.bits_used == 14


# ------------------------------------------------------------------------------
# Wrong polarity or bit period
# ------------------------------------------------------------------------------
def test_swapped_polarity_closes_eye():
    bits = random_bits()
    time, volts = nrz(bits)
    eye = measure_eye(time, -volts, UI_S, WINDOW_S, bits, bit0_centre_s=CENTRE_S)
    assert eye.height_v == pytest.approx(-0.4, abs=1e-9)
    assert eye.width_ui == 0.0


@pytest.mark.parametrize("scale", [2.0, 0.5])
def test_wrong_bit_period_closes_eye(scale):
    bits = random_bits()
    time, volts = nrz(bits)
    ui_s = scale * UI_S
    window_s = (START_S, START_S + COUNT * UI_S * min(scale, 1.0))
    eye = measure_eye(time, volts, ui_s, window_s, bits, search_s=(0.0, START_S + 3 * ui_s))
    assert eye.height_v < 0
    assert eye.width_ui == 0.0


# ------------------------------------------------------------------------------
# Worst bits
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("one_v, zero_v", [(0.3, -0.1), (0.1, -0.3)])
def test_asymmetric_levels(one_v, zero_v):
    bits = random_bits()
    time, volts = nrz(bits, one_v=one_v, zero_v=zero_v)
    eye = measure_eye(time, volts, UI_S, WINDOW_S, bits, bit0_centre_s=CENTRE_S)
    assert eye.height_v == pytest.approx(0.4, abs=1e-9)


@pytest.mark.parametrize("order", [(0.15, 0.10), (0.10, 0.15)])
def test_weakest_bits_set_height(order):
    # two weak 1 bits and two weak 0 bits, the weaker of each pair first or last
    bits = random_bits()
    levels = np.where(bits == 1, 0.2, -0.2)
    ones = np.flatnonzero(bits == 1)
    zeros = np.flatnonzero(bits == 0)
    picks = [(ones[10], order[0]), (ones[-10], order[1]), (zeros[10], -order[1]), (zeros[-10], -order[0])]
    for index, level in picks:
        levels[index] = level
    time, volts = nrz(bits, levels_v=levels)
    eye = measure_eye(time, volts, UI_S, WINDOW_S, bits, bit0_centre_s=CENTRE_S)
    assert eye.height_v == pytest.approx(0.20, abs=1e-9)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("window_s", [(3e-9, 3e-9), (5e-9, 2e-9), (-1e-9, 10e-9), (0.0, 1e-6)])
def test_empty_or_outside_window_raises(window_s):
    bits = random_bits()
    time, volts = nrz(bits)
    with pytest.raises(ValueError, match="window"):
        measure_eye(time, volts, UI_S, window_s, bits, bit0_centre_s=CENTRE_S)


def test_short_window_raises():
    bits = random_bits()
    time, volts = nrz(bits)
    with pytest.raises(ValueError, match="no complete"):
        measure_eye(time, volts, UI_S, (START_S, START_S + 1.5 * UI_S), bits, bit0_centre_s=CENTRE_S)


def test_nan_raises():
    bits = random_bits()
    time, volts = nrz(bits)
    volts[len(volts) // 2] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        measure_eye(time, volts, UI_S, WINDOW_S, bits, bit0_centre_s=CENTRE_S)


@pytest.mark.parametrize("bad", ["empty", "ones", "twos"])
def test_bad_bits_raise(bad):
    bits = random_bits()
    time, volts = nrz(bits)
    sent = {"empty": [], "ones": np.ones(COUNT, int), "twos": 2 * bits}[bad]
    with pytest.raises(ValueError):
        measure_eye(time, volts, UI_S, WINDOW_S, sent, bit0_centre_s=CENTRE_S)


def test_missing_centre_and_search_raises():
    bits = random_bits()
    time, volts = nrz(bits)
    with pytest.raises(ValueError, match="search"):
        measure_eye(time, volts, UI_S, WINDOW_S, bits)
