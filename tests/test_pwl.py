# ==============================================================================
# test_pwl.py  PWL source points, text and edges in ngspice
# ==============================================================================
import shutil
import subprocess

import numpy as np
import pytest

from hakro import pwl
from hakro.sparam import read_table

BIT_S = 800e-12


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
def test_three_bits():
    points = pwl.nrz_points([1, 0, 0], BIT_S, start_s=1e-9)
    expected = [
        (0.0, 0.0),
        (0.9625e-9, 0.0), (1.0375e-9, 1.0),
        (1.7625e-9, 1.0), (1.8375e-9, -1.0),
        (3.4e-9, -1.0),
    ]
    assert len(points) == len(expected)
    for (time, level), (want_time, want_level) in zip(points, expected):
        assert time == pytest.approx(want_time, abs=1e-16)
        assert level == want_level


def test_line_text_and_scale():
    text = pwl.pwl_line("vdata", "ctrl", "0", pwl.nrz_points([0, 1], BIT_S, start_s=1e-9), scale=-0.5)
    assert text.startswith("vdata ctrl 0 pwl(")
    numbers = [float(word) for line in text.splitlines()[1:-1] for word in line[1:].split()]
    assert numbers == pytest.approx([0, 0, 0.9625e-9, 0, 1.0375e-9, 0.5,
                                     1.7625e-9, 0.5, 1.8375e-9, -0.5, 2.6e-9, -0.5], abs=1e-15)


def test_edges_in_ngspice(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    source = pwl.pwl_line("vdata", "data", "0", pwl.nrz_points([1, 0, 1], BIT_S, start_s=1e-9))
    deck = "\n".join([
        "* pwl edge check", source, "rload data 0 1k",
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        "tran 0.5p 4n 0 0.5p", "wrdata edges.txt v(data)", ".endc", ".end", ""])
    (tmp_path / "edges.sp").write_text(deck)
    subprocess.run([ngspice, "-b", "edges.sp"], cwd=tmp_path, check=True, capture_output=True)
    table = read_table(tmp_path / "edges.txt")
    time, volts = table["time"], table["v(data)"]

    # falling edge from +1 to -1 at 1.8 ns
    window = (time > 1.7e-9) & (time < 1.9e-9)
    upper = np.interp(-0.8, volts[window][::-1], time[window][::-1])
    lower = np.interp(0.8, volts[window][::-1], time[window][::-1])
    assert upper - lower == pytest.approx(60e-12, abs=1e-12)
    assert np.interp(0.0, volts[window][::-1], time[window][::-1]) == pytest.approx(1.8e-9, abs=1e-12)

    # balanced start and held levels
    assert np.interp([0.5e-9, 1.4e-9, 2.2e-9, 3.0e-9], time, volts) == pytest.approx([0, 1, -1, 1], abs=1e-6)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("bits", [[1, 2, 0], [], [0.5]])
def test_bad_bits_fail(bits):
    with pytest.raises(ValueError):
        pwl.nrz_points(bits, BIT_S, start_s=1e-9)


def test_bit_shorter_than_ramp_fails():
    with pytest.raises(ValueError):
        pwl.nrz_points([1, 0], 70e-12, start_s=1e-9)


def test_start_inside_first_ramp_fails():
    with pytest.raises(ValueError):
        pwl.nrz_points([1, 0], BIT_S, start_s=20e-12)


def test_falling_times_fail():
    with pytest.raises(ValueError):
        pwl.pwl_line("vdata", "a", "0", [(0.0, 0.0), (2e-9, 1.0), (1e-9, 0.0)])
