# ==============================================================================
# test_raw.py  raw reader against an RC run by ngspice
# ==============================================================================
import math

import numpy as np
import pytest

from hakro.raw import RawFileError, read_raw

TAU_S = 1e-9
RAMP_S = 1e-9
R_OHM = 1e3


def out_volts(t):
    if t <= RAMP_S:
        return (t - TAU_S * (1 - math.exp(-t / TAU_S))) / RAMP_S
    return 1 - TAU_S / RAMP_S * (math.exp(RAMP_S / TAU_S) - 1) * math.exp(-t / TAU_S)


@pytest.fixture(scope="module")
def rc_run(run_deck, tmp_path_factory):
    return run_deck("meas_rc.sp", tmp_path_factory.mktemp("rc"))


def changed(rc_run, name, edit, out="edited.raw"):
    path = rc_run / out
    path.write_bytes(edit((rc_run / name).read_bytes()))
    return path


# ------------------------------------------------------------------------------
# Known values
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("name", ["meas_rc_binary.raw", "meas_rc_ascii.raw"])
def test_known_values(rc_run, name):
    time, vectors = read_raw(rc_run / name, ["v(in)", "V(OUT)", "i(v1)"])
    assert time[0] == 0.0
    assert time[-1] == pytest.approx(5e-9, rel=1e-9)
    assert sorted(vectors) == ["i(v1)", "v(in)", "v(out)"]

    assert np.interp(0.5e-9, time, vectors["v(in)"]) == pytest.approx(0.5, abs=1e-6)
    for instant in (0.5e-9, 3e-9):
        assert np.interp(instant, time, vectors["v(out)"]) == pytest.approx(out_volts(instant), abs=1e-4)

    # the source delivers, so its current is negative
    expected_a = -(1.0 - out_volts(3e-9)) / R_OHM
    assert np.interp(3e-9, time, vectors["i(v1)"]) == pytest.approx(expected_a, rel=1e-3)


def test_binary_matches_ascii(rc_run):
    time_binary, binary = read_raw(rc_run / "meas_rc_binary.raw")
    time_ascii, ascii_ = read_raw(rc_run / "meas_rc_ascii.raw")
    np.testing.assert_allclose(time_binary, time_ascii, rtol=1e-12, atol=0)
    for name in binary:
        np.testing.assert_allclose(binary[name], ascii_[name], rtol=1e-12, atol=1e-20)


@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_first_of_two_plots(rc_run, kind):
    time_one, one = read_raw(rc_run / f"meas_rc_{kind}.raw")
    time_two, two = read_raw(rc_run / f"meas_rc_{kind}_two.raw")
    np.testing.assert_array_equal(time_one, time_two)
    assert sorted(two) == sorted(one)
    np.testing.assert_array_equal(one["v(out)"], two["v(out)"])


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------
def test_unknown_name_raises(rc_run):
    with pytest.raises(KeyError, match="v\\(nowhere\\)"):
        read_raw(rc_run / "meas_rc_binary.raw", ["v(nowhere)"])
    _, vectors = read_raw(rc_run / "meas_rc_binary.raw")
    with pytest.raises(KeyError, match="v\\(out\\)"):
        vectors["out"]


def test_missing_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_raw(tmp_path / "absent.raw")


@pytest.mark.parametrize("name, cut", [("meas_rc_binary.raw", 0.5),
                                       ("meas_rc_binary.raw", -1),
                                       ("meas_rc_ascii.raw", 0.5),
                                       ("meas_rc_ascii.raw", -3)])
def test_truncated_raises(rc_run, name, cut):
    # cutting three bytes off the ascii file leaves a last number that parses
    path = changed(rc_run, name, lambda blob: blob[:cut if cut < 0 else int(len(blob) * cut)])
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(path)


@pytest.mark.parametrize("name, old, new", [
    ("meas_rc_binary.raw", b"No. Points:", b"No. Pints:"),
    ("meas_rc_binary.raw", b"Variables:\n", b"Vars:\n"),
    ("meas_rc_binary.raw", b"Binary:\n", b"Bin:\n"),
    ("meas_rc_binary.raw", b"Flags: real", b"Flags: complex"),
    ("meas_rc_ascii.raw", b"\t0\ttime\ttime", b"\t0\tv(x)\tvoltage"),
    ("meas_rc_ascii.raw", b"e-01\n", b"e-0x\n"),
])
def test_garbled_raises(rc_run, name, old, new):
    path = changed(rc_run, name, lambda blob: blob.replace(old, new, 1))
    with pytest.raises(RawFileError):
        read_raw(path)


def test_extra_bytes_raise(rc_run):
    path = changed(rc_run, "meas_rc_binary.raw", lambda blob: blob + b"\x00" * 8)
    with pytest.raises(RawFileError, match="unexpected"):
        read_raw(path)


def test_no_points_raises(rc_run):
    def empty(blob):
        header = blob[:blob.index(b"Binary:\n") + len(b"Binary:\n")]
        start = header.index(b"No. Points:")
        stop = header.index(b"\n", start)
        return header[:start] + b"No. Points: 0" + header[stop:]

    with pytest.raises(RawFileError, match="no points"):
        read_raw(changed(rc_run, "meas_rc_binary.raw", empty))
