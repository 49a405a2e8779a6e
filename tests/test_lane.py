# ==============================================================================
# test_lane.py  lane script helpers
# ==============================================================================
import shutil
import sys

import numpy as np
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import lane  # noqa: E402
import lane_check  # noqa: E402
import lane_sweep  # noqa: E402
from hakro import prbs, pwl  # noqa: E402

UI_S = 800e-12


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
    instance = next(line for line in lines if line.startswith("xloop"))
    ties = instance.split()[-7:]
    assert ties == ["d_one", "d_zero", "d_zero", "d_zero", "d_zero", "d_zero", "d_one"]


def test_loop_pins_follow_the_vectors():
    lines = lane.loop_lines(5)
    start = next(index for index, line in enumerate(lines) if line.startswith("xloop"))
    pins = lines[start].split()[1:] + lines[start + 1].split()[1:]
    assert pins[-1] == "lane_loop"
    assert len(pins) - 1 == 26 + 13
    assert pins[:4] == ["d_ck156", "d_ck78", "d_rst", "d_q15"]
    assert pins[26:30] == ["d_pup", "d_pdn", "d_kp1", "d_kp0"]
    assert pins[-3:-1] == ["d_tracking", "d_window"]


def test_bus_is_msb_first():
    assert lane.bus("q", 3) == "q2 q1 q0"


def test_corner_fails_outside_signoff(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VDD_TX"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit):
        lane.corner()


# ------------------------------------------------------------------------------
# Log check
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("line", [
    "XSPICE time is behind vtime (2.06165e-07 < 2.06170e-07)",
    "Warning: time reversal (2.0616e-07) in Icarus Shim VPI",
    "Error: unknown subckt: xrx.xterm",
    "doAnalyses: TRAN:  Timestep too small; time = 2e-07",
])
def test_log_failures_catch_each_message(line):
    text = "Circuit: lane\nNo. of Data Rows : 60000\n" + line + "\nrusage\n"
    assert lane.log_failures(text) == [line]


def test_clean_log_passes():
    text = "Note: Compatibility modes selected: hs a\nUsing KLU as Direct Linear Solver\nNo. of Data Rows : 60000\n"
    assert lane.log_failures(text) == []


@pytest.mark.parametrize("message", ["XSPICE time is behind vtime", "time reversal in Icarus Shim VPI"])
def test_run_fails_on_desynchronisation(tmp_path, message):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    deck = tmp_path / "desync.sp"
    deck.write_text("* desynchronisation message\nr1 a 0 1k\nv1 a 0 1\n.control\nop\n"
                    f"echo {message}\nquit\n.endc\n.end\n")
    with pytest.raises(SystemExit, match="ngspice failed"):
        lane.run_ngspice(deck, tmp_path, "desync.log")


def test_run_passes_a_clean_deck(tmp_path):
    deck = tmp_path / "clean.sp"
    deck.write_text("* clean\nr1 a 0 1k\nv1 a 0 1\n.control\nop\nquit\n.endc\n.end\n")
    lane.run_ngspice(deck, tmp_path, "clean.log")


def test_time_points_known_answer():
    text = "Transient iterations = 43834\nTransient timepoints = 12548\nTotal analysis time (seconds) = 338\n"
    assert lane.time_points(text) == 12548


@pytest.mark.parametrize("text", ["", "Transient timepoints = many\n",
                                  "Transient timepoints = 1\nTransient timepoints = 2\n"])
def test_time_points_garbled_fails(text):
    with pytest.raises(SystemExit):
        lane.time_points(text)


# ------------------------------------------------------------------------------
# Options and deck
# ------------------------------------------------------------------------------
def arguments(**values):
    defaults = dict(rate=1.25e9, crosstalk_db=26, aggressor_phase=None, victim_tail_ma=None, data_delay=None,
                    data_ppm=None, fine_offset=None, window_cycle=None)
    defaults.update(values)
    return type("Arguments", (), defaults)


def test_settings_default_to_the_ci_lane(monkeypatch):
    monkeypatch.delenv("SIGNOFF_AGGRESSOR_PHASE", raising=False)
    monkeypatch.delenv("SIGNOFF_VICTIM_TAIL", raising=False)
    settings = lane.settings_from(arguments())
    assert settings.aggressor_phase_ui == 0.0
    assert settings.victim_tail_a == pytest.approx(6e-3)


def test_settings_from_signoff_at(monkeypatch):
    monkeypatch.setenv("SIGNOFF_AGGRESSOR_PHASE", "0.25")
    monkeypatch.setenv("SIGNOFF_VICTIM_TAIL", "1.5")
    settings = lane.settings_from(arguments())
    assert settings.aggressor_phase_ui == pytest.approx(0.25)
    assert settings.victim_tail_a == pytest.approx(1.5e-3)


@pytest.mark.parametrize("name, value", [("SIGNOFF_AGGRESSOR_PHASE", "quarter"), ("SIGNOFF_AGGRESSOR_PHASE", "1.0"),
                                         ("SIGNOFF_VICTIM_TAIL", "0"), ("SIGNOFF_VICTIM_TAIL", "7")])
def test_bad_settings_fail(monkeypatch, name, value):
    monkeypatch.delenv("SIGNOFF_AGGRESSOR_PHASE", raising=False)
    monkeypatch.delenv("SIGNOFF_VICTIM_TAIL", raising=False)
    monkeypatch.setenv(name, value)
    with pytest.raises(SystemExit):
        lane.settings_from(arguments())


def deck_text(tmp_path, settings):
    where = {"header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice", "vdd": 1.8,
             "vdd_tx": 1.8, "name": "tt"}
    deck, victim = lane.write_deck(where, tmp_path, lane.StartCodes(12, 64, 625e6, 0.35e6), settings, 40e-9)
    return deck.read_text(), victim


def first_edge_s(text, label):
    """Time of the first control change of one bench driver."""
    block = text.split(f"vctrl_{label} ", 1)[1].split("+ )", 1)[0]
    numbers = [float(value) for line in block.splitlines()[1:] for value in line.lstrip("+").split()]
    return numbers[2]


def test_aggressor_phase_delays_both_aggressors(tmp_path):
    aligned, _ = deck_text(tmp_path, lane.Settings())
    late, _ = deck_text(tmp_path, lane.Settings(aggressor_phase_ui=0.25))
    ramp_s = pwl.RAMP_PER_EDGE * pwl.EDGE_S
    for label in ("a1", "a2"):
        assert first_edge_s(aligned, label) == pytest.approx(lane.DATA_S - ramp_s / 2)
        assert first_edge_s(late, label) == pytest.approx(lane.DATA_S + 0.25 * UI_S - ramp_s / 2)
    assert first_edge_s(late, "v") == pytest.approx(lane.DATA_S - ramp_s / 2)


def test_victim_tail_reaches_the_victim_alone(tmp_path):
    text, _ = deck_text(tmp_path, lane.Settings(victim_tail_a=1.5e-3))
    assert "xdrv_v tx_vp tx_vn ctrl_v vdd_tx txdrv itail=0.0015" in text
    assert "xdrv_a1 tx_a1p tx_a1n ctrl_a1 vdd_tx txdrv itail=0.006" in text
    assert "xdrv_a2 tx_a2p tx_a2n ctrl_a2 vdd_tx txdrv itail=0.006" in text


def test_deck_sends_prbs7_and_includes_the_loop(tmp_path):
    text, victim = deck_text(tmp_path, lane.Settings())
    assert np.array_equal(victim[:20], prbs.bits("prbs7", 20))
    assert f".include {tmp_path}/lane_loop.cir" in text
    assert "d_cosim" not in text
    assert "tran 5p 4e-08 0 10p" in text


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------
def test_eye_error_known_answer():
    assert lane.eye_error_pct(0.12, 0.10) == pytest.approx(20.0)
    assert lane.eye_error_pct(0.08, 0.10) == pytest.approx(20.0)
    # model and measurement swapped give another figure
    assert lane.eye_error_pct(0.10, 0.12) == pytest.approx(16.6667, rel=1e-4)
    assert lane.eye_error_pct(0.2, 0.1) == pytest.approx(100.0)


@pytest.mark.parametrize("model, measured", [(0.1, 0.0), (0.1, -0.02), (float("nan"), 0.1), (0.1, float("inf"))])
def test_eye_error_bad_input_fails(model, measured):
    with pytest.raises(ValueError):
        lane.eye_error_pct(model, measured)


def prbs_wave(amplitude_v, count=400, start_s=2e-9, points=20):
    sent = prbs.bits("prbs7", count)
    time_s = start_s + np.arange(count * points) * UI_S / points
    levels = amplitude_v * (2.0 * sent.astype(float) - 1.0)
    return np.concatenate(([0.0], time_s)), np.concatenate(([0.0], np.repeat(levels, points))), sent


@pytest.mark.parametrize("offset_v", [3e-3, -3e-3, 12e-3])
def test_gate_offset_known_answer(offset_v):
    time_s, pad, _ = prbs_wave(0.15)
    gate = 0.97 * pad + offset_v
    assert lane.gate_offset(time_s, gate, pad, 60e-9, UI_S) == pytest.approx(offset_v, abs=0.1e-3)


def test_gate_offset_is_taken_at_the_window():
    # a charge that decays away shows only where the window opens
    time_s, pad, _ = prbs_wave(0.15)
    gate = pad + 0.02 * np.exp(-time_s / 20e-9)
    early = lane.gate_offset(time_s, gate, pad, 2e-9, UI_S)
    late = lane.gate_offset(time_s, gate, pad, 200e-9, UI_S)
    assert early > 2e-3
    assert abs(late) < 0.01e-3


def test_gate_offset_outside_the_wave_fails():
    time_s, pad, _ = prbs_wave(0.15, count=100)
    with pytest.raises(ValueError):
        lane.gate_offset(time_s, pad, pad, 60e-9, UI_S)


def test_fine_codes_known_answer():
    time_s = np.arange(3.0)
    code = np.array([64, 65, 1])
    levels = np.array([((code >> index) & 1) * 1.8 for index in range(7)])
    assert list(lane.fine_codes(time_s, time_s, levels, 0.9)) == [64, 65, 1]
    assert list(lane.fine_codes([0.2, 1.9], time_s, levels, 0.9)) == [64, 1]


def test_fine_codes_need_seven_lines():
    with pytest.raises(ValueError):
        lane.fine_codes([0.5], np.arange(3.0), np.zeros((6, 3)), 0.9)


def test_eyes_at_three_places():
    time_s, pad, sent = prbs_wave(0.05)
    wave = {"v(pad_p)": pad / 2, "v(pad_n)": -pad / 2,
            "v(xrx.amp_p)": 0.9 + 1.5 * pad, "v(xrx.amp_n)": 0.9 - 1.5 * pad,
            "v(xrx.smp_p)": 0.9 + 6 * pad, "v(xrx.smp_n)": 0.9 - 6 * pad}
    span = (20e-9, time_s[-1] - UI_S)
    eyes = lane.lane_eyes(time_s, wave, UI_S, span, sent)
    assert eyes["pad"].height_v == pytest.approx(0.10, rel=1e-6)
    assert eyes["amp"].height_v == pytest.approx(0.30, rel=1e-6)
    assert eyes["smp"].height_v == pytest.approx(1.20, rel=1e-6)


def test_swapped_pads_shut_the_eye():
    time_s, pad, sent = prbs_wave(0.05)
    wave = {"v(pad_p)": -pad / 2, "v(pad_n)": pad / 2,
            "v(xrx.amp_p)": pad, "v(xrx.amp_n)": -pad, "v(xrx.smp_p)": pad, "v(xrx.smp_n)": -pad}
    eyes = lane.lane_eyes(time_s, wave, UI_S, (20e-9, time_s[-1] - UI_S), sent)
    assert eyes["pad"].height_v < 0
    assert eyes["pad"].width_ui == 0


def square(time_s, period_s, delay_s):
    return np.where(((time_s - delay_s) % period_s) < period_s / 2, 1.8, 0.0)


def rises(time_s, wave):
    return lane.bits.rising_crossings(time_s, wave, 0.9)


def test_clock_skew_known_answer():
    time_s = np.arange(0, 100e-9, 1e-12)
    ck156 = rises(time_s, square(time_s, 6.4e-9, 1e-9))
    ck78 = rises(time_s, square(time_s, 12.8e-9, 1.15e-9))
    assert lane.clock_skew(ck156, ck78) == pytest.approx(150e-12, abs=2e-12)
    # clocks swapped give the rest of the ck156 period
    assert lane.clock_skew(ck78, ck156) == pytest.approx(6.25e-9, abs=2e-12)


def test_bridge_sees_a_crossing_at_the_next_time_point():
    time_s = np.array([0.0, 10e-12, 35e-12, 60e-12, 70e-12])
    assert list(lane.bridge_times(time_s, [5e-12, 35e-12, 36e-12])) == [10e-12, 35e-12, 60e-12]
    # a crossing after the last point is never seen
    assert list(lane.bridge_times(time_s, [80e-12])) == []


def test_edge_margin_known_answer():
    edges = [3.2e-9, 9.6e-9, 16.0e-9]
    assert lane.edge_margin([3.4e-9, 9.0e-9, 16.25e-9], edges) == pytest.approx(0.2e-9)
    assert lane.edge_margin([3.1e-9, 9.0e-9], edges) == pytest.approx(0.1e-9)
    assert lane.edge_margin([20e-9], edges) == pytest.approx(4e-9)
    assert lane.edge_margin([1e-9], edges) == pytest.approx(2.2e-9)


def test_edge_margin_needs_both():
    with pytest.raises(ValueError):
        lane.edge_margin([], [1e-9])
    with pytest.raises(ValueError):
        lane.edge_margin([1e-9], [])


def test_clock_skew_needs_edges():
    time_s = np.arange(0, 100e-9, 1e-12)
    with pytest.raises(ValueError):
        lane.clock_skew(rises(time_s, square(time_s, 6.4e-9, 1e-9)), [])


# ------------------------------------------------------------------------------
# Verdict of make lane
# ------------------------------------------------------------------------------
MET = "row prbs7_errors, met on the schematic: 0 (at most 0) at tt"
MISSED = "row energy_per_bit, missed on the schematic: 31 (at most 24) at tt"
AGREEMENT = ("row model_eye_agreement, not measured: 1 of 1 runs gave no value: at tt, no line "
             "'eye_height_error_pct = number' was printed (only: errors, bits_compared); see command.log")
CRASH = ("row prbs7_bits_compared, not measured: 1 of 1 runs gave no value: at tt, no line "
         "'bits_compared = number' was printed (only: start_band); see command.log")


def test_verdict_passes_with_the_model_row_open():
    passed, report = lane_check.verdict("\n".join([MET, AGREEMENT, "Not a sign-off."]))
    assert passed
    assert any("not measured: model_eye_agreement" in line for line in report)


@pytest.mark.parametrize("lines", [[MET, MISSED], [MET, CRASH], [MET, "row prbs7_errors, passed somehow"],
                                   [AGREEMENT], ["SIGNOFF ERROR: configuration unreadable"], []])
def test_verdict_fails(lines):
    passed, _ = lane_check.verdict("\n".join(lines))
    assert not passed


# ------------------------------------------------------------------------------
# Sweeps
# ------------------------------------------------------------------------------
def test_sweep_reads_figures():
    text = "lane: starting\nerrors = 0\nbits_compared = 296\npad_eye_height_mv = 57.0896\nerrors = 3\n"
    assert lane_sweep.figures(text) == {"errors": 3.0, "bits_compared": 296.0, "pad_eye_height_mv": 57.0896}


def test_sweep_fails_on_a_garbled_figure():
    with pytest.raises(SystemExit):
        lane_sweep.figures("errors = none\n")


def runs(*pairs):
    return [{"victim_tail_ma": tail, "errors": errors, "pad_eye_height_mv": 38 * tail} for tail, errors in pairs]


def test_least_tail_above_the_first_failure():
    least, failing = lane_sweep.least_tail(runs((1.5, 0), (0.75, 0), (0.38, 4)))
    assert least["victim_tail_ma"] == 0.75
    assert failing == 0.38
    # order of the runs does not matter
    least, failing = lane_sweep.least_tail(runs((0.38, 4), (1.5, 0), (0.75, 0)))
    assert (least["victim_tail_ma"], failing) == (0.75, 0.38)


def test_least_tail_ignores_a_clean_run_below_a_failure():
    least, failing = lane_sweep.least_tail(runs((1.5, 0), (0.75, 2), (0.38, 0)))
    assert (least["victim_tail_ma"], failing) == (1.5, 0.75)


def test_least_tail_without_failure():
    least, failing = lane_sweep.least_tail(runs((1.5, 0), (0.75, 0)))
    assert (least["victim_tail_ma"], failing) == (0.75, None)


def test_least_tail_fails_when_the_first_tail_fails():
    with pytest.raises(SystemExit):
        lane_sweep.least_tail(runs((1.5, 1), (0.75, 0)))
