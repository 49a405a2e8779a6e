# ==============================================================================
# test_energy.py  energy per bit from a supply current
# ==============================================================================
import numpy as np
import pytest

from hakro.energy import energy_per_bit_pj, mean_over
from hakro.raw import read_raw

RATE_BPS = 1.25e9
VDD_V = 1.8


def test_constant_current():
    time = np.linspace(0.0, 100e-9, 101)
    current = np.full(time.size, -5e-3)
    assert energy_per_bit_pj(time, current, VDD_V, RATE_BPS, (10e-9, 90e-9)) == pytest.approx(7.2, rel=1e-12)


def test_simulated_load(run_deck, tmp_path):
    # 1.8 V across 1.8 kOhm draws 1 mA out of vdd
    time, vectors = read_raw(run_deck("meas_nrz.sp", tmp_path) / "meas_nrz.raw", ["i(vdd)"])
    energy_pj = energy_per_bit_pj(time, vectors["i(vdd)"], VDD_V, RATE_BPS, (2e-9, 12e-9))
    assert energy_pj == pytest.approx(1.44, rel=1e-6)


def test_mean_is_time_weighted():
    # many points while the current is 10 mA, few while it is off
    busy = np.linspace(0.0, 50e-9, 5001)
    idle = np.array([50.001e-9, 100e-9])
    time = np.concatenate((busy, idle))
    current = np.concatenate((np.full(busy.size, -10e-3), [0.0, 0.0]))
    assert mean_over(time, current, (0.0, 100e-9)) == pytest.approx(-5e-3, rel=1e-3)
    assert energy_per_bit_pj(time, current, VDD_V, RATE_BPS, (0.0, 100e-9)) == pytest.approx(7.2, rel=1e-3)


def test_window_edges_interpolated():
    time = np.array([0.0, 10e-9])
    current = np.array([0.0, -10e-3])
    assert mean_over(time, current, (2e-9, 4e-9)) == pytest.approx(-3e-3, rel=1e-12)


def test_sign_swap_raises():
    time = np.linspace(0.0, 100e-9, 101)
    with pytest.raises(ValueError, match="wrong sign"):
        energy_per_bit_pj(time, np.full(time.size, 5e-3), VDD_V, RATE_BPS, (10e-9, 90e-9))


@pytest.mark.parametrize("window_s", [(50e-9, 50e-9), (60e-9, 40e-9), (-1e-9, 50e-9), (10e-9, 101e-9)])
def test_empty_window_raises(window_s):
    time = np.linspace(0.0, 100e-9, 101)
    with pytest.raises(ValueError, match="window"):
        energy_per_bit_pj(time, np.full(time.size, -5e-3), VDD_V, RATE_BPS, window_s)


@pytest.mark.parametrize("bad", ["nan", "length", "rate", "supply"])
def test_bad_input_raises(bad):
    time = np.linspace(0.0, 100e-9, 101)
    current = np.full(time.size, -5e-3)
    supply, rate = VDD_V, RATE_BPS
    if bad == "nan":
        current[40] = np.nan
    elif bad == "length":
        current = current[:-1]
    elif bad == "rate":
        rate = 0.0
    else:
        supply = -VDD_V
    with pytest.raises(ValueError):
        energy_per_bit_pj(time, current, supply, rate, (10e-9, 90e-9))
