# ==============================================================================
# test_lane_baseline.py  coupling baseline of the amplifier step bench
# ==============================================================================
import math
import sys

import numpy as np
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import amp_step  # noqa: E402

UI_S = 800e-12


def high_pass(levels, zero_hz):
    """Exact first-order high-pass of a held level sequence, sampled at each bit's end."""
    tau = 1 / (2 * math.pi * zero_hz)
    decay = math.exp(-UI_S / tau)
    out, charge = [], 0.0
    for level in levels:
        charge = level + (charge - level) * decay
        out.append(level - charge)
    return np.array(out)


def test_model_baseline_of_a_step():
    zero_hz = 80e3
    wander = amp_step.model_baseline([0.15] * 400, zero_hz, UI_S)
    tau = 1 / (2 * math.pi * zero_hz)
    assert wander[-1] == pytest.approx(0.15 * (1 - math.exp(-400 * UI_S / tau)), rel=1e-9)
    assert wander[0] == pytest.approx(0.15 * (1 - math.exp(-UI_S / tau)), rel=1e-9)


def test_model_baseline_follows_the_sign_and_the_zero():
    levels = [0.15] * 200 + [-0.15] * 50
    low = amp_step.model_baseline(levels, 40e3, UI_S)
    high = amp_step.model_baseline(levels, 80e3, UI_S)
    assert high[199] == pytest.approx(2 * low[199], rel=0.02)
    assert amp_step.model_baseline([-level for level in levels], 80e3, UI_S) == pytest.approx(-high)
    assert high[-1] < high[199]


def test_measured_baseline_of_a_true_high_pass():
    levels = np.array([0.15] * 300 + [-0.15, 0.15] * 20)
    gain = 0.96
    gate = gain * high_pass(levels, 80e3)
    measured = amp_step.measured_baseline(levels, gate, gain)
    model = amp_step.model_baseline(levels, 80e3, UI_S)
    error_v, error_pct = amp_step.compare(measured, model)
    assert error_v < 1e-9
    assert error_pct < 1e-6


def test_gate_gain_left_out_shows_as_an_error():
    levels = np.array([0.15] * 300)
    gate = 0.96 * high_pass(levels, 80e3)
    measured = amp_step.measured_baseline(levels, gate, 1.0)
    _, error_pct = amp_step.compare(measured, amp_step.model_baseline(levels, 80e3, UI_S))
    assert error_pct > 20


def test_compare_takes_the_largest_difference_either_way():
    measured = np.array([0.0, 0.010, 0.020])
    for model in (np.array([0.0, 0.012, 0.020]), np.array([0.0, 0.008, 0.020])):
        error_v, error_pct = amp_step.compare(measured, model)
        assert error_v == pytest.approx(0.002)
        assert error_pct == pytest.approx(10)


@pytest.mark.parametrize("measured, model", [
    (np.zeros(4), np.zeros(4)),
    (np.ones(3), np.ones(4)),
    (np.array([0.0, np.nan]), np.zeros(2)),
    (np.array([]), np.array([])),
])
def test_compare_refuses_bad_baselines(measured, model):
    with pytest.raises(ValueError):
        amp_step.compare(measured, model)


def test_bad_zero_or_gain_fails():
    with pytest.raises(ValueError):
        amp_step.model_baseline([0.1], 0.0, UI_S)
    with pytest.raises(ValueError):
        amp_step.measured_baseline([0.1], [0.1], 0.0)


def test_pattern_is_a_step_then_prbs7():
    levels = amp_step.pattern()
    assert len(levels) == amp_step.STEP_BITS + amp_step.RUN_BITS
    assert levels[:amp_step.STEP_BITS] == [1] * amp_step.STEP_BITS
    assert levels[amp_step.STEP_BITS:] == [1, 1, 1, 1, 1, 1, 1, -1, -1, -1, -1, -1, -1, 1, -1, -1, -1, -1, -1, 1,
                                           1, -1, -1, -1, -1, 1, -1, 1, -1, -1, -1]
