# ==============================================================================
# test_lane.py  lane script helpers
# ==============================================================================
import sys

import numpy as np
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import lane  # noqa: E402


def test_frequency_of_a_known_clock():
    time_s = np.linspace(0, 40e-9, 40001)
    clock = 0.9 + 0.9 * np.sin(2 * np.pi * 625e6 * time_s)
    assert lane.frequency(time_s, clock, 0.9, (5e-9, 35e-9)) == pytest.approx(625e6, rel=1e-4)


def test_frequency_tells_half_rate_apart():
    time_s = np.linspace(0, 40e-9, 40001)
    clock = 0.9 + 0.9 * np.sin(2 * np.pi * 312.5e6 * time_s)
    assert lane.frequency(time_s, clock, 0.9, (5e-9, 35e-9)) == pytest.approx(312.5e6, rel=1e-4)


def test_frequency_fails_without_edges():
    time_s = np.linspace(0, 40e-9, 4001)
    with pytest.raises(SystemExit):
        lane.frequency(time_s, np.zeros_like(time_s), 0.9, (5e-9, 35e-9))


def test_band_code_bits_in_order():
    lines = lane.code_lines("band", 0b00101, 5)
    level = {line.split()[0]: line.split()[1] for line in lines}
    # an inverter whose input sits at vss drives its code bit high
    assert level["xcode_band0"] == "vss"
    assert level["xcode_band1"] == "vdd_logic"
    assert level["xcode_band2"] == "vss"
    assert level["xcode_band4"] == "vdd_logic"


def test_fine_init_ties_msb_first():
    lines = lane.loop_lines(0b1000001)
    instance = next(line for line in lines if line.startswith("aloop"))
    ties = instance.split("[", 1)[1].rstrip("]").split()[-7:]
    assert ties == ["d_one", "d_zero", "d_zero", "d_zero", "d_zero", "d_zero", "d_one"]


def test_bus_is_msb_first():
    assert lane.bus("q", 3) == "q2 q1 q0"


def test_corner_fails_outside_signoff(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VDD_TX"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit):
        lane.corner()
