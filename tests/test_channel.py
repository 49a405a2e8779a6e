# ==============================================================================
# test_channel.py  pulse response of the channel against its S21
# ==============================================================================
import importlib.util
import pathlib

import numpy as np
import pytest

from hakro import pwl, sparam

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

_spec = importlib.util.spec_from_file_location("channel_bench", ROOT / "benches" / "channel_bench.py")
channel_bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(channel_bench)

UI_S = 800e-12
EDGE_S = 60e-12
START_S = 1e-9
F_STEP = 39.0625e6        # 25.6 ns period, longer than the channel's tail
F_POINTS = 513            # 0 to 20 GHz


# ------------------------------------------------------------------------------
# FFT helper on an RC low-pass
# ------------------------------------------------------------------------------
def rc_pulse(time_s, tau_s, first_s, width_s):
    """Exact response of a first-order low-pass to a unit rectangular pulse."""
    last_s = first_s + width_s
    rising = 1 - np.exp(-(time_s - first_s) / tau_s)
    falling = (1 - np.exp(-width_s / tau_s)) * np.exp(-(time_s - last_s) / tau_s)
    return np.where(time_s < first_s, 0.0, np.where(time_s < last_s, rising, falling))


def test_rc_pulse_known_answer():
    tau_s = 300e-12
    freq = np.arange(F_POINTS) * F_STEP
    response = 1 / (1 + 2j * np.pi * freq * tau_s)
    time, wave = sparam.pulse_response(freq, response, UI_S, 0.8e-12, START_S + UI_S / 2)
    exact = rc_pulse(time, tau_s, START_S, UI_S)

    # a factor of 2 or a reversed phase (a response before the pulse) fails here
    probes = START_S + np.array([-0.3, 0.2, 0.5, 0.79, 1.2, 2.0]) * UI_S
    assert np.interp(probes, time, wave) == pytest.approx(np.interp(probes, time, exact), abs=0.01)
    assert np.interp(START_S + UI_S, time, wave) == pytest.approx(1 - np.exp(-UI_S / tau_s), abs=0.02)


def test_trapezoid_edges():
    freq = np.arange(2049) * F_STEP
    time, wave = sparam.pulse_response(freq, np.ones(freq.size), UI_S, EDGE_S, START_S + UI_S / 2)
    crossings = START_S + np.array([-0.5, -0.4, 0.0, 0.4, 0.5]) * EDGE_S / 0.8
    assert np.interp(crossings, time, wave) == pytest.approx([0.0, 0.1, 0.5, 0.9, 1.0], abs=0.02)
    assert sparam.trapezoid_spectrum(0.0, UI_S, EDGE_S, 0.0) == pytest.approx(UI_S)


def test_pulse_response_needs_an_even_grid_from_zero():
    freq = np.arange(1, F_POINTS + 1) * F_STEP
    with pytest.raises(ValueError):
        sparam.pulse_response(freq, np.ones(freq.size), UI_S, EDGE_S, START_S)
    freq = np.arange(F_POINTS) * F_STEP
    freq[5] += 1e6
    with pytest.raises(ValueError):
        sparam.pulse_response(freq, np.ones(freq.size), UI_S, EDGE_S, START_S)
    with pytest.raises(ValueError):
        sparam.pulse_response(np.arange(F_POINTS) * F_STEP, np.full(F_POINTS, np.nan), UI_S, EDGE_S, START_S)


# ------------------------------------------------------------------------------
# Picking cursors and the worst aggressor
# ------------------------------------------------------------------------------
def test_cursors_follow_the_largest_magnitude():
    time = np.arange(40) * 100e-12
    wave = np.zeros(40)
    wave[10], wave[18], wave[26] = -0.3, 0.05, -0.02
    wave[30] = 0.1
    times, values = sparam.cursors(time, wave, UI_S)
    assert times == pytest.approx([1.0e-9, 1.8e-9, 2.6e-9])
    assert values == pytest.approx([-0.3, 0.05, -0.02])


def test_cursors_past_the_end_fail():
    time = np.arange(20) * 100e-12
    wave = np.zeros(20)
    wave[15] = 1.0
    with pytest.raises(ValueError):
        sparam.cursors(time, wave, UI_S)


@pytest.mark.parametrize("values", [[-30.0, -26.0], [-26.0, -30.0]])
def test_worst_crosstalk_in_both_orders(values):
    assert sparam.worst_crosstalk_db(values) == -26.0


@pytest.mark.parametrize("values", [[-26.0], [-26.0, float("nan")]])
def test_worst_crosstalk_needs_two_figures(values):
    with pytest.raises(ValueError):
        sparam.worst_crosstalk_db(values)


@pytest.mark.parametrize("name", ["channel_ac_fext1_worst.txt", "channel_ac_fext2_worst.txt"])
def test_bench_figures_in_both_orders(name):
    loss, fext = channel_bench.figures(sparam.read_table(CASES / name))
    assert loss == pytest.approx(6.0206, abs=1e-3)
    assert fext == pytest.approx(-26.0206, abs=1e-3)


@pytest.mark.parametrize("name", ["channel_ac_wrong_frequency.txt", "channel_ac_two_points.txt",
                                  "channel_ac_good.txt"])
def test_bench_figures_refuse_other_tables(name):
    with pytest.raises(ValueError):
        channel_bench.figures(sparam.read_table(CASES / name))


# ------------------------------------------------------------------------------
# ngspice tables and failures
# ------------------------------------------------------------------------------
def test_read_table():
    vectors = sparam.read_table(CASES / "channel_ac_good.txt")
    assert vectors["frequency"] == pytest.approx([0.0, 625e6])
    assert vectors["s21"] == pytest.approx([0.699206440, 0.615 - 0.25j])


@pytest.mark.parametrize("name", ["channel_ac_short_row.txt", "channel_ac_text.txt", "channel_ac_nan.txt",
                                  "channel_ac_header_only.txt", "channel_ac_missing.txt"])
def test_garbled_table_fails(name):
    with pytest.raises(ValueError):
        sparam.read_table(CASES / name)


def test_failed_deck_raises(tmp_path):
    with pytest.raises(sparam.SimulationError):
        sparam.run_ngspice((CASES / "channel_bad_deck.sp").read_text(), tmp_path)


# ------------------------------------------------------------------------------
# Channel pulse against the inverse FFT of its S21
# ------------------------------------------------------------------------------
def test_pulse_matches_s21(tmp_path):
    sparam.run_ngspice(sparam.ac_deck(tmp_path / "ac.txt", F_POINTS, (F_POINTS - 1) * F_STEP), tmp_path, "ac.sp")
    ac = sparam.read_table(tmp_path / "ac.txt")
    assert ac["frequency"].real == pytest.approx(np.arange(F_POINTS) * F_STEP)

    # 1 V differential behind 50 ohm a side sends a 0.5 V wave, so Vout = S21 / 2
    time, wave = sparam.pulse_response(ac["frequency"].real, ac["s21"] / 2, UI_S, EDGE_S, START_S + UI_S / 2)

    sparam.run_ngspice(sparam.pulse_deck(tmp_path / "tran.txt", UI_S, START_S, 14e-9, 2e-12), tmp_path, "tran.sp")
    tran = sparam.read_table(tmp_path / "tran.txt")
    times, measured = sparam.cursors(tran["time"], tran["vout"], UI_S)
    predicted = np.interp(times, time, wave)

    # peak and two post-cursors within 1% of the peak
    assert abs(measured[0]) > 0.2
    assert measured == pytest.approx(predicted, abs=0.01 * abs(measured[0]))


# ------------------------------------------------------------------------------
# Bench driver
# ------------------------------------------------------------------------------
def test_driver_levels_and_edges(tmp_path):
    control = pwl.pwl_line("vctrl", "ctrl", "0", pwl.nrz_points([1, 0, 0], UI_S, start_s=START_S))
    deck = "\n".join([
        "* bench driver into a floating 100 ohm load",
        f".include {sparam.ROOT / 'benches' / 'lib' / 'driver.sp'}",
        "vtx vdd_tx 0 1.8", control,
        "xdrv outp outn ctrl vdd_tx txdrv", "rload outp outn 100",
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        "tran 0.5p 4n 0 0.5p", "let vdiff = v(outp)-v(outn)", "let vcommon = (v(outp)+v(outn))/2",
        "wrdata driver.txt vdiff vcommon", ".endc", ".end", ""])
    sparam.run_ngspice(deck, tmp_path, "driver.sp")
    table = sparam.read_table(tmp_path / "driver.txt")
    time, vdiff, vcommon = table["time"], table["vdiff"], table["vcommon"]

    # balanced through the operating point, then +150 mV and -150 mV
    assert vdiff[0] == pytest.approx(0.0, abs=1e-6)
    assert np.interp([0.5e-9, 1.4e-9, 2.2e-9], time, vdiff) == pytest.approx([0.0, 0.15, -0.15], abs=1e-4)
    assert np.interp([0.5e-9, 2.2e-9], time, vcommon) == pytest.approx([1.65, 1.65], abs=1e-4)

    window = (time > 1.7e-9) & (time < 1.9e-9)
    falling_time, falling_volts = time[window][::-1], vdiff[window][::-1]
    edge = np.interp(-0.12, falling_volts, falling_time) - np.interp(0.12, falling_volts, falling_time)
    assert edge == pytest.approx(60e-12, abs=1e-12)
