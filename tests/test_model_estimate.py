# ==============================================================================
# test_model_estimate.py  error-rate estimate, wander, eye and worst case
# ==============================================================================
import ctypes
import math
import pathlib
import shutil
import subprocess

import numpy as np
import pytest

from hakro import prbs
from hakro.eye import measure_eye

ROOT = pathlib.Path(__file__).resolve().parent.parent
OFFSETS = 33
POINTS = (OFFSETS - 1) * 16 + 1


class Estimate(ctypes.Structure):
    _fields_ = [("bits", ctypes.c_long), ("log_sum", ctypes.c_double * POINTS)]


def doubles(values):
    values = np.ascontiguousarray(values, dtype=float)
    return values, values.ctypes.data_as(ctypes.POINTER(ctypes.c_double))


def q_function(x):
    return 0.5 * math.erfc(x / math.sqrt(2.0))


@pytest.fixture(scope="module")
def lib(tmp_path_factory):
    """model/estimate.c built as a shared library; a missing compiler fails."""
    compiler = shutil.which("cc") or shutil.which("gcc")
    assert compiler, "no C compiler on PATH"
    target = tmp_path_factory.mktemp("estimate") / "libestimate.so"
    subprocess.run([compiler, "-shared", "-fPIC", "-O2", "-std=c11", "-o", str(target),
                    str(ROOT / "model" / "estimate.c"), "-lm"], check=True)
    library = ctypes.CDLL(str(target))
    library.log_q.restype = ctypes.c_double
    library.log_q.argtypes = [ctypes.c_double]
    library.estimate_add.argtypes = [ctypes.POINTER(Estimate), ctypes.POINTER(ctypes.c_double), ctypes.c_int,
                                     ctypes.c_double]
    library.estimate_log10_ber.restype = ctypes.c_double
    library.estimate_log10_ber.argtypes = [ctypes.POINTER(Estimate), ctypes.c_double]
    library.estimate_bathtub.argtypes = [ctypes.POINTER(Estimate), ctypes.c_double,
                                         ctypes.POINTER(ctypes.c_double), ctypes.c_int]
    library.estimate_offset_ui.restype = ctypes.c_double
    library.span.restype = ctypes.c_double
    library.span.argtypes = [ctypes.POINTER(ctypes.c_double), ctypes.c_long]
    library.eye_height.restype = ctypes.c_double
    library.eye_height.argtypes = [ctypes.POINTER(ctypes.c_double), ctypes.POINTER(ctypes.c_ubyte), ctypes.c_int,
                                   ctypes.c_int, ctypes.POINTER(ctypes.c_int)]
    library.worst_index.argtypes = [ctypes.POINTER(ctypes.c_double), ctypes.c_int, ctypes.c_int]
    return library


def new_estimate(lib):
    estimate = Estimate()
    lib.estimate_init(ctypes.byref(estimate))
    return estimate


def add(lib, estimate, margins, sigma):
    kept, pointer = doubles(margins)
    return lib.estimate_add(ctypes.byref(estimate), pointer, kept.size, sigma)


# ------------------------------------------------------------------------------
# Gaussian tail
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("x", [-3.0, 0.0, 1.0, 7.034, 12.0, 19.9])
def test_log_q_matches_erfc(lib, x):
    assert lib.log_q(x) == pytest.approx(math.log(q_function(x)), rel=1e-12)


def test_log_q_far_tail(lib):
    # Q(30) = 4.906713927148187e-198, Q(40) = 3.655893540915e-350
    assert lib.log_q(30.0) == pytest.approx(math.log(4.906713927148187e-198), rel=1e-10)
    assert lib.log_q(40.0) / math.log(10) == pytest.approx(-349.4370, abs=1e-3)
    assert lib.log_q(20.0 - 1e-9) == pytest.approx(lib.log_q(20.0), rel=1e-9)


# ------------------------------------------------------------------------------
# Estimate with a known Gaussian answer
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("margin_mv, sigma_mv", [(7.0, 1.0), (3.5, 1.0), (7.0, 2.0), (20.0, 1.0)])
def test_flat_margin_gives_q(lib, margin_mv, sigma_mv):
    estimate = new_estimate(lib)
    for _ in range(5):
        assert add(lib, estimate, np.full(OFFSETS, margin_mv * 1e-3), sigma_mv * 1e-3) == 0
    expected = math.log10(q_function(margin_mv / sigma_mv))
    assert estimate.bits == 5
    assert lib.estimate_log10_ber(ctypes.byref(estimate), 0.0) == pytest.approx(expected, rel=1e-10)


def test_mixed_bits_average(lib):
    # half the bits at 5 sigma, half far out: the rate is half of Q(5)
    estimate = new_estimate(lib)
    add(lib, estimate, np.full(OFFSETS, 5e-3), 1e-3)
    add(lib, estimate, np.full(OFFSETS, 50e-3), 1e-3)
    expected = math.log10(0.5 * q_function(5.0))
    assert lib.estimate_log10_ber(ctypes.byref(estimate), 0.0) == pytest.approx(expected, abs=1e-6)


def test_random_jitter_on_a_triangular_eye(lib):
    # The margin falls linearly to 0 at +-0.5 UI with almost no noise, so an
    # error needs the jitter to cross the eye edge: rate = Q(0.5 / rj). The
    # trapezoid's last interval errs high by about z step / (2 rj), 14% at
    # 0.06 UI, well inside the 0.1 decade allowed.
    offsets = np.linspace(-0.5, 0.5, OFFSETS)
    estimate = new_estimate(lib)
    add(lib, estimate, 0.2 * (0.5 - np.abs(offsets)), 1e-6)
    for rj in (0.06, 0.08, 0.1):
        expected = math.log10(q_function(0.5 / rj))
        got = lib.estimate_log10_ber(ctypes.byref(estimate), rj)
        assert expected <= got < expected + 0.1, rj
    # twice the jitter is many decades worse
    assert lib.estimate_log10_ber(ctypes.byref(estimate), 0.05) < lib.estimate_log10_ber(ctypes.byref(estimate), 0.1) - 5


def test_bathtub_shape(lib):
    offsets = np.linspace(-0.5, 0.5, OFFSETS)
    estimate = new_estimate(lib)
    add(lib, estimate, 0.2 * (0.3 - np.abs(offsets - 0.1)), 1e-3)
    curve = (ctypes.c_double * POINTS)()
    assert lib.estimate_bathtub(ctypes.byref(estimate), 0.01, curve, POINTS) == 0
    values = np.array(curve)
    centre = (POINTS - 1) // 2
    best = int(np.argmin(values))
    # the bottom sits at the eye's centre, +0.1 UI, not at 0
    assert lib.estimate_offset_ui(best) == pytest.approx(0.1, abs=0.01)
    assert values[0] > values[centre] > values[best] and values[-1] > values[best]
    # falls into the eye from either side once the rate is below 0.1
    open_points = np.nonzero(values < -1)[0]
    inside = values[open_points[0]:open_points[-1] + 1]
    bottom = best - open_points[0]
    assert np.all(np.diff(inside[:bottom]) <= 1e-9)
    assert np.all(np.diff(inside[bottom:]) >= -1e-9)


@pytest.mark.parametrize("margins, sigma", [
    (np.full(OFFSETS, np.nan), 1e-3),
    (np.full(OFFSETS, 1e-3), 0.0),
    (np.full(OFFSETS, 1e-3), float("nan")),
    (np.full(OFFSETS - 1, 1e-3), 1e-3),
])
def test_garbled_decision_is_refused(lib, margins, sigma):
    estimate = new_estimate(lib)
    assert add(lib, estimate, margins, sigma) == -1
    assert estimate.bits == 0


def test_no_bits_gives_no_estimate(lib):
    estimate = new_estimate(lib)
    assert math.isnan(lib.estimate_log10_ber(ctypes.byref(estimate), 0.0))
    curve = (ctypes.c_double * POINTS)()
    assert lib.estimate_bathtub(ctypes.byref(estimate), 0.0, curve, POINTS) == -1


# ------------------------------------------------------------------------------
# Wander
# ------------------------------------------------------------------------------
def test_wander_of_a_known_phase_sequence(lib):
    index = np.arange(4000)
    phase = -0.1 + 0.04 * np.sin(2 * np.pi * index / 100.0)
    kept, pointer = doubles(phase)
    assert lib.span(pointer, kept.size) == pytest.approx(0.08, abs=1e-6)
    kept, pointer = doubles(-phase)
    assert lib.span(pointer, kept.size) == pytest.approx(0.08, abs=1e-6)


def test_wander_refuses_nan_and_empty(lib):
    kept, pointer = doubles([0.1, float("nan"), 0.2])
    assert math.isnan(lib.span(pointer, kept.size))
    kept, pointer = doubles([float("nan"), 0.1])
    assert math.isnan(lib.span(pointer, kept.size))
    assert math.isnan(lib.span(pointer, 0))


# ------------------------------------------------------------------------------
# Eye height against the lane's eye measurement
# ------------------------------------------------------------------------------
def waveform(bits, ui_s, steps=32, pole_s=120e-12, offset_v=0.01):
    """NRZ through one pole, finely sampled, with an offset so the eye is not symmetric."""
    dt = ui_s / steps
    levels = np.repeat(np.where(bits == 1, 0.15, -0.15), steps)
    out = np.empty_like(levels)
    state = levels[0]
    a = math.exp(-dt / pole_s)
    for k, value in enumerate(levels):
        state = a * state + (1 - a) * value
        out[k] = state
    return np.arange(levels.size) * dt, out + offset_v


def test_eye_height_matches_lane_eye(lib):
    ui_s = 800e-12
    bits = prbs.bits("prbs7", 300)
    time_s, wave = waveform(bits, ui_s)
    centre_s = 0.8 * ui_s
    window_s = (time_s[0], time_s[-1])
    lane = measure_eye(time_s, wave, ui_s, window_s, bits, bit0_centre_s=centre_s)

    # the same bits, sampled where the lane's fold samples them
    usable = [k for k in range(bits.size)
              if centre_s + (k - 1) * ui_s >= window_s[0] and centre_s + (k + 1) * ui_s <= window_s[1]]
    phases = (np.arange(128) - 64) / 64.0
    instants = centre_s + ui_s * (np.array(usable)[:, None] + phases[None, :])
    samples, pointer = doubles(np.interp(instants, time_s, wave).ravel())
    chosen = np.ascontiguousarray(bits[usable], dtype=np.uint8)
    best = ctypes.c_int()
    height = lib.eye_height(pointer, chosen.ctypes.data_as(ctypes.POINTER(ctypes.c_ubyte)), len(usable), 64,
                            ctypes.byref(best))
    assert height == pytest.approx(lane.height_v, abs=1e-12)
    assert phases[best.value] == pytest.approx(lane.best_phase_ui, abs=1e-12)
    assert 0.05 < height < 0.3


def test_eye_height_refuses_one_level(lib):
    samples, pointer = doubles(np.ones(10 * 128))
    ones = np.ones(10, dtype=np.uint8)
    assert math.isnan(lib.eye_height(pointer, ones.ctypes.data_as(ctypes.POINTER(ctypes.c_ubyte)), 10, 64, None))


# ------------------------------------------------------------------------------
# Worst case
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("values, highest, expected", [
    ([-15.0, -12.0], 1, 1),
    ([-12.0, -15.0], 1, 0),
    ([0.21, 0.19], 0, 1),
    ([0.19, 0.21], 0, 0),
    ([-40.0, -12.0, -30.0], 1, 1),
])
def test_worst_in_both_orders(lib, values, highest, expected):
    kept, pointer = doubles(values)
    assert lib.worst_index(pointer, kept.size, highest) == expected


def test_worst_refuses_nan(lib):
    kept, pointer = doubles([-12.0, float("nan")])
    assert lib.worst_index(pointer, kept.size, 1) == -1
    assert lib.worst_index(pointer, 0, 1) == -1
