# ==============================================================================
# test_ring_table.py  ring table measurement functions
# ==============================================================================
import os

import numpy as np
import pytest

from hakro import ring_table as rt


def sine(frequency, stop, step=1e-12, phase=0.3):
    time = np.arange(0.0, stop, step)
    return time, np.sin(2 * np.pi * frequency * time + phase)


# ------------------------------------------------------------------------------
# Crossings and periods
# ------------------------------------------------------------------------------
def test_period_of_sine():
    time, value = sine(625e6, 20e-9)
    period = rt.period_from_crossings(rt.rising_crossings(time, value))
    assert period == pytest.approx(1.6e-9, rel=1e-6)


def test_rising_crossings_ignore_falling_edges():
    # a 25% duty pulse train: rising edges at 1, 5, 9 ns, falling at 2, 6, 10 ns
    time = np.arange(0.0, 12e-9, 1e-12)
    value = np.where(((time - 1e-9) % 4e-9) < 1e-9, 1.0, -1.0)
    value[time < 1e-9] = -1.0
    crossings = rt.rising_crossings(time, value)
    assert crossings == pytest.approx([1e-9, 5e-9, 9e-9], abs=2e-12)


def test_window_frequencies_in_order():
    first_time, first = sine(500e6, 20e-9)
    second_time, second = sine(700e6, 20e-9)
    time = np.concatenate([first_time, second_time[1:] + 20e-9])
    value = np.concatenate([first, second[1:]])
    found = rt.window_frequencies(time, value, [2e-9, 22e-9], 15e-9)
    assert found[0] == pytest.approx(500e6, rel=1e-5)
    assert found[1] == pytest.approx(700e6, rel=1e-5)


def test_too_few_crossings_fail():
    with pytest.raises(rt.RingTableError):
        rt.period_from_crossings([1e-9, 2e-9])


def test_two_crossings_give_one_period_when_allowed():
    assert rt.period_from_crossings([1e-9, 2.6e-9], least=2) == pytest.approx(1.6e-9)
    with pytest.raises(rt.RingTableError):
        rt.period_from_crossings([1e-9, 2.6e-9])
    with pytest.raises(rt.RingTableError):
        rt.period_from_crossings([1e-9], least=1)


def test_unordered_crossings_fail():
    with pytest.raises(rt.RingTableError):
        rt.period_from_crossings([1e-9, 3e-9, 2e-9, 4e-9])


def test_non_finite_wave_fails():
    time, value = sine(625e6, 10e-9)
    value[100] = np.nan
    with pytest.raises(rt.RingTableError):
        rt.rising_crossings(time, value)


def test_short_wave_fails():
    time, value = sine(625e6, 10e-9)
    with pytest.raises(rt.RingTableError):
        rt.window_frequencies(time, value, [1e-9, 9e-9], 5e-9)


# ------------------------------------------------------------------------------
# Cover and step
# ------------------------------------------------------------------------------
def test_cover_with_gap():
    # 600..620 and 630..700 MHz: 20 + 30 of 70 MHz reached
    ranges = {0: (630e6, 700e6), 1: (600e6, 620e6), 2: (400e6, 450e6)}
    assert rt.cover_pct(ranges) == pytest.approx(100 * 50 / 70)


def test_cover_counts_overlap_once():
    ranges = {0: (580e6, 640e6), 1: (620e6, 670e6), 2: (600e6, 610e6)}
    assert rt.cover_pct(ranges) == pytest.approx(100.0)


def test_band_ranges_from_table():
    table = {(3, 0): 610e6, (3, 127): 650e6, (4, 127): 640e6, (4, 0): 600e6}
    assert rt.band_ranges(table) == {3: (610e6, 650e6), 4: (600e6, 640e6)}


@pytest.mark.parametrize("swap", [False, True])
def test_largest_step_either_order(swap):
    small, large = 0.30e6, 0.50e6
    table = {(5, 0): 600e6, (5, 1): 600e6 + small, (6, 0): 620e6, (6, 1): 620e6 + large}
    if swap:
        table = {(5, 0): 620e6, (5, 1): 620e6 + large, (6, 0): 600e6, (6, 1): 600e6 + small}
    assert rt.largest_step(table, [5, 6], pairs=((0, 1),)) == pytest.approx(large)


def test_largest_step_counts_a_falling_step():
    table = {(2, 63): 630e6, (2, 64): 629.2e6, (2, 0): 600e6, (2, 1): 600.3e6}
    assert rt.largest_step(table, [2], pairs=((0, 1), (63, 64))) == pytest.approx(0.8e6)


def test_largest_step_missing_code_fails():
    with pytest.raises(rt.RingTableError):
        rt.largest_step({(1, 0): 600e6}, [1], pairs=((0, 1),))


def test_reaching_bands():
    ranges = {0: (700e6, 750e6), 1: (650e6, 700e6), 2: (560e6, 600e6), 3: (500e6, 580e6)}
    assert rt.reaching_bands(ranges) == [1, 2]

def phase_waves(frequency, stop, step=2e-12, skew=0.0):
    """Four differential waves 45 degrees apart, the second late by skew seconds."""
    time = np.arange(0.0, stop, step)
    waves = [np.sin(2 * np.pi * frequency * (time - index / (8 * frequency) - (skew if index == 1 else 0.0)))
             for index in range(4)]
    return time, waves


@pytest.mark.parametrize("length", [1.15, 1.25, 3.0])
def test_phase_frequency_from_a_short_window(length):
    time, waves = phase_waves(600e6, 20e-9)
    for start in np.linspace(5e-9, 6.6e-9, 7):
        found = rt.phase_frequency(time, waves, start, length / 600e6)
        assert found == pytest.approx(600e6, rel=1e-5)


def test_phase_frequency_ignores_a_skewed_phase():
    # a constant delay of one phase moves its crossings, not its period
    time, waves = phase_waves(600e6, 20e-9, skew=20e-12)
    assert rt.phase_frequency(time, waves, 5e-9, 1.25 / 600e6) == pytest.approx(600e6, rel=1e-5)


def test_phase_frequency_without_a_whole_period_fails():
    time, waves = phase_waves(600e6, 20e-9)
    with pytest.raises(rt.RingTableError):
        rt.phase_frequency(time, waves[:1], 5e-9, 0.4 / 600e6)


def test_phase_frequency_disagreeing_phases_fail():
    time, waves = phase_waves(600e6, 20e-9)
    waves[2] = np.sin(2 * np.pi * 610e6 * time)
    with pytest.raises(rt.RingTableError):
        rt.phase_frequency(time, waves, 5e-9, 3.0 / 600e6)


def test_phase_frequency_garbled_wave_fails():
    time, waves = phase_waves(600e6, 20e-9)
    waves[0][3000] = np.nan
    with pytest.raises(rt.RingTableError):
        rt.phase_frequency(time, waves, 5e-9, 2.0 / 600e6)


# ------------------------------------------------------------------------------
# Codes and settling
# ------------------------------------------------------------------------------
def law(kind):
    return rt.SETTLE_NS[kind][0]


def test_settle_from_the_code_change():
    codes = [(3, 0), (3, 1), (3, 63), (3, 64), (3, 65), (1, 65), (20, 65), (20, 62), (20, 62)]
    expected = [law("start"), law("fine_unit"), law("fine"), law("fine"), law("fine_unit"), law("band_off"),
                law("band_top_on"), law("fine"), rt.PACE_LEAD_NS]
    assert [rt.settle_ns(codes[index - 1] if index else None, code) for index, code in enumerate(codes)] == expected


@pytest.mark.parametrize("last, code, kind", [
    ((16, 0), (15, 0), "band_on"), ((15, 0), (14, 0), "band_off"), ((14, 0), (6, 0), "band_off_3"),
    ((24, 0), (8, 0), "band_off_4"), ((4, 0), (5, 0), "band_low_on"), ((1, 0), (2, 0), "band_low_on"),
    ((3, 0), (4, 0), "band_low_on"), ((4, 0), (12, 0), "band_on"), ((8, 0), (24, 0), "band_top_on")])
def test_settle_of_band_moves(last, code, kind):
    assert rt.settle_kind(last, code)[-1] == kind
    assert rt.settle_ns(last, code) == max(law(name) for name in rt.settle_kind(last, code))


def test_settle_of_a_carry_takes_the_slower_of_on_and_off():
    # 16 to 15 turns four bits on and bit 4 off
    assert rt.settle_kind((16, 0), (15, 0)) == ["band_off_4", "band_on"]
    assert rt.settle_ns((16, 0), (15, 0)) == max(law("band_off_4"), law("band_on"))


def test_settle_of_band_and_fine_together_adds_to_the_longer():
    assert rt.settle_ns((5, 10), (4, 11)) == max(law("band_off"), law("fine_unit")) + rt.BOTH_EXTRA_NS


def test_sweep_settles_are_shorter():
    for kind, (slow, fast) in rt.SETTLE_NS.items():
        assert fast < slow, kind
    assert rt.settle_ns((3, 0), (2, 0), sweep=True) == rt.SETTLE_NS["band_off"][1]


def test_settle_one_fine_unit_outlasts_the_vtop_kick():
    # the drawn ring's kick after one fine unit was within 50 ppm 12.8 ns later at ss and 125 C
    assert law("fine_unit") >= 12.8


def test_schedule_opens_after_settle():
    starts, opens = rt.schedule([10.0, 2.0], [6.0, 3.0])
    assert starts == [rt.START_NS, rt.START_NS + 16.0]
    assert opens == [rt.START_NS + 10.0, rt.START_NS + 18.0]


def test_schedule_needs_a_window_a_code():
    with pytest.raises(rt.RingTableError):
        rt.schedule([10.0, 2.0], [6.0])


def test_slow_period_grows_with_band_and_falls_with_fine():
    assert rt.slow_period_s(0, 0) == pytest.approx(rt.SLOW_PERIOD_NS[0] * 1e-9)
    assert rt.slow_period_s(rt.BAND_MAX, 0) == pytest.approx(rt.SLOW_PERIOD_NS[1] * 1e-9)
    assert rt.slow_period_s(10, rt.FINE_MAX) < rt.slow_period_s(10, 0)


def test_settle_path_takes_the_quicker_moves():
    # from band 20, dropping bit 2 settles sooner than dropping bit 4
    path = rt.settle_path([(20, 0), (4, 0), (16, 0)], first=(20, 0))
    assert path == [(20, 0), (16, 0), (4, 0)]
    path = rt.settle_path([(5, 0), (4, 0), (20, 0), (16, 0)], last=(4, 0))
    assert path[-1] == (4, 0) and sorted(path) == [(4, 0), (5, 0), (16, 0), (20, 0)]


def test_deck_paces_its_windows_and_counts_points():
    text, opens = rt.deck_text([(3, 0), (3, 0), (3, 1)], ["cells.spice"], "wave.txt", 1.8,
                               [15.0, rt.PACE_LEAD_NS, 13.0], [2.0, 2.0, 2.0], 15, [None, rt.EXACT_PACE, rt.PAIR_PACE])
    assert "tran 5p" in text and " 0 15p" in text
    assert "rusage tranpoints" in text and "rusage traniter" in text
    assert "wrdata wave.txt d0 d45 d90 d135" in text
    # one gate a pace frequency, the first open from the end of the last window
    assert text.count("bpace") == 2
    gate = [line for line in text.splitlines() if line.startswith("vgate") and "pwl" in line]
    assert len(gate) == 2
    first = opens[0] + 2.0
    assert any(f"{first:.6g}n 0 {first + 0.01:.6g}n 1" in line for line in gate)
    second = opens[2] - rt.PACE_LEAD_NS
    assert any(f"{second:.6g}n 0 {second + 0.01:.6g}n 1" in line for line in gate)


def test_unpaced_deck_has_no_pace():
    text, _ = rt.deck_text([(3, 0)], ["cells.spice"], "wave.txt", 1.8, [15.0], [2.0], 25)
    assert "bpace" not in text


def test_largest_step_in_a_window():
    time = np.array([0.0, 1e-12, 6e-12, 8e-12, 20e-12, 21e-12])
    assert rt.largest_step_s(time, 2e-12, 10e-12) == pytest.approx(12e-12)
    with pytest.raises(rt.RingTableError):
        rt.largest_step_s(time, 30e-12, 5e-12)


def test_code_bits_msb_first():
    assert rt.code_bits(5, 5) == [0, 0, 1, 0, 1]
    assert rt.code_bits(64, 7) == [1, 0, 0, 0, 0, 0, 0]


@pytest.mark.parametrize("value", [-1, 32])
def test_code_out_of_range_fails(value):
    with pytest.raises(rt.RingTableError):
        rt.code_bits(value, 5)


def test_garbled_wave_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0.0 1.0\n1e-12 not-a-number\n")
    with pytest.raises(rt.RingTableError):
        rt.read_wave(path)


def test_missing_wave_fails(tmp_path):
    with pytest.raises(rt.RingTableError):
        rt.read_wave(tmp_path / "absent.txt")


@pytest.mark.parametrize("code, text", [(0, "Error: unknown subckt clk_load\n"), (1, "done\n"),
                                        (0, "doAnalyses: TRAN:  Timestep too small\n")])
def test_failed_run_fails(tmp_path, code, text):
    log = tmp_path / "run.log"
    log.write_text("Circuit: ring\n" + text)
    with pytest.raises(rt.RingTableError):
        rt.check_run(code, log)


def test_clean_run_passes(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: ring\nNo error found\n")
    rt.check_run(0, log)


def test_time_points_read_from_the_log():
    text = "Circuit: ring\nTransient timepoints = 7686\nTransient iterations = 29231\nngspice done\n"
    assert rt.transient_counts(text) == (7686, 29231)


@pytest.mark.parametrize("text", ["Circuit: ring\nTransient iterations = 29231\n",
                                  "Transient timepoints = 76x6\nTransient iterations = 1\n",
                                  "Transient timepoints = 1\nTransient timepoints = 2\nTransient iterations = 1\n"])
def test_missing_or_garbled_point_count_fails(text):
    with pytest.raises(rt.RingTableError):
        rt.transient_counts(text)


@pytest.mark.parametrize("text, value", [("1.5f", 1.5e-15), ("2e-3", 2e-3), ("4.7meg", 4.7e6), ("12", 12.0),
                                         ("3pF", 3e-12)])
def test_spice_numbers(text, value):
    assert rt.spice_number(text) == pytest.approx(value)


def test_unreadable_spice_number_fails():
    with pytest.raises(rt.RingTableError):
        rt.spice_number("w")


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
# A stand-in ngspice writes four differential waves at 600 MHz for the deck's
# whole stop time, and prints its point counts unless told not to.
FAKE_NGSPICE = """#!/usr/bin/env python3
import math, os, re, sys
from pathlib import Path
deck = Path(sys.argv[-1]).read_text()
stop = float(re.search(r"tran 5p ([0-9.e+-]+)n", deck).group(1)) * 1e-9
wave = re.search(r"wrdata (\\S+) d0", deck).group(1)
hz = float(os.environ.get("FAKE_RING_HZ", "600e6"))
step = float(os.environ.get("FAKE_STEP_S", "2e-12"))
with open(wave, "w") as out:
    for k in range(int(stop / step) + 1):
        t = k * step
        out.write(f"{t:.9e} " + " ".join(f"{math.sin(2 * math.pi * hz * t - i * math.pi / 4):.6f}" for i in range(4))
                  + "\\n")
if not os.environ.get("FAKE_NO_COUNTS"):
    print("Transient timepoints = %d" % (int(stop / step) + 1))
    print("Transient iterations = %d" % (3 * int(stop / step)))
print("ngspice done")
"""


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "ngspice").write_text(FAKE_NGSPICE)
    (tools / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    cells = tmp_path / "cells.spice"
    cells.write_text("* cells\n")
    return cells


def test_runs_give_frequencies_and_their_cost(fake_ngspice, tmp_path):
    first = rt.plan("one", [(3, 0), (3, 1)], [2.5e-9, 2.5e-9], 15)
    second = rt.plan("two", [(4, 0), (4, 0)], [2.5e-9, 2.5e-9], 15, [None, rt.EXACT_PACE])
    found, cost = rt.run_sequences([first, second], fake_ngspice, tmp_path / "runs", 1.8, jobs=2)
    assert [len(piece) for piece in found] == [2, 2]
    for hz in found[0] + found[1]:
        assert hz == pytest.approx(600e6, rel=1e-5)
    assert cost.runs == 2
    stops = [rt.schedule(run.settles, run.windows)[1][-1] + run.windows[-1] + 0.2 for run in (first, second)]
    assert cost.points == sum(int(stop * 1e-9 / 2e-12) + 1 for stop in stops)
    assert cost.iterations > cost.points and cost.cpu_s >= 0.0


def test_run_without_point_count_fails(fake_ngspice, tmp_path, monkeypatch):
    monkeypatch.setenv("FAKE_NO_COUNTS", "1")
    with pytest.raises(rt.RingTableError):
        rt.run_sequences([rt.plan("one", [(3, 0)], [2.5e-9], 15)], fake_ngspice, tmp_path, 1.8)


def test_paced_window_with_a_long_step_fails(fake_ngspice, tmp_path, monkeypatch):
    monkeypatch.setenv("FAKE_STEP_S", "8e-12")
    run = rt.plan("one", [(3, 0), (3, 0)], [2.5e-9, 2.5e-9], 15, [None, rt.EXACT_PACE])
    with pytest.raises(rt.RingTableError):
        rt.run_sequences([run], fake_ngspice, tmp_path, 1.8)


def test_garbled_run_wave_fails(tmp_path):
    run = rt.plan("one", [(3, 0)], [2.5e-9], 15)
    wave = tmp_path / "one.txt"
    wave.write_text("0 1 2 3 4\n1e-12 1 2 x 4\n")
    with pytest.raises(rt.RingTableError):
        rt._frequencies(run, wave, [10.0])


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(rt.RingTableError):
        rt.write_cells(tmp_path / "absent.spice", tmp_path / "absent.spice", tmp_path)
    with pytest.raises(rt.RingTableError):
        rt.measure([(0, 0)], tmp_path / "absent.spice", tmp_path / "absent.spice", tmp_path)


def test_empty_sequence_fails():
    with pytest.raises(rt.RingTableError):
        rt.Sequence("none", [], [], [], 15)
    with pytest.raises(rt.RingTableError):
        rt.Sequence("short", [(0, 0)], [10.0], [], 15)


# ------------------------------------------------------------------------------
# Start-up
# ------------------------------------------------------------------------------
def growing_sine(jump, small=0.5, stop=20e-9):
    # 625 MHz with amplitude small before the jump and 1 after it
    time = np.arange(0.0, stop, 1e-12)
    value = np.sin(2 * np.pi * 625e6 * time)
    return time, np.where(time < jump, small * value, value)


def test_start_time_known_answer():
    # the jump falls on a crossing at 4.8 ns, and sin reaches 0.8 after 236 ps
    time, value = growing_sine(4.8e-9)
    expected = 4.8e-9 + np.arcsin(0.8) / (2 * np.pi * 625e6)
    assert rt.start_time(time, value, 0.0) == pytest.approx(expected, abs=3e-12)


def test_start_time_swing_falling_from_above():
    # swing 1.5 from a crossing at 2.4 ns, falling to 1 by 12 ns: every half
    # cycle holds 80% of the final swing from the first one on
    time = np.arange(0.0, 20e-9, 1e-12)
    value = np.sin(2 * np.pi * 625e6 * time)
    envelope = np.where(time < 2.4e-9, 0.2, 1.0 + 0.5 * np.clip((12e-9 - time) / 9.6e-9, 0.0, 1.0))
    expected = 2.4e-9 + np.arcsin(0.8 / 1.5) / (2 * np.pi * 625e6)
    assert rt.start_time(time, envelope * value, 0.0) == pytest.approx(expected, abs=5e-12)


def test_start_time_swing_still_growing_is_strict():
    # swing 0.5 up to 4.8 ns, then growing from 0.7 to 1: the half cycles below
    # 0.8 of the last one are not yet started
    time = np.arange(0.0, 20e-9, 1e-12)
    value = np.sin(2 * np.pi * 625e6 * time)
    envelope = np.where(time < 4.8e-9, 0.5, 0.7 + 0.3 * np.clip((time - 4.8e-9) / 12e-9, 0.0, 1.0))
    start = rt.start_time(time, envelope * value, 0.0)
    # the envelope passes 0.8 at 8.8 ns, within the half cycle that follows
    assert 8.8e-9 < start < 9.7e-9


def test_start_time_counts_from_enable():
    time, value = growing_sine(4.8e-9)
    assert rt.start_time(time, value, 1e-9) == pytest.approx(rt.start_time(time, value, 0.0) - 1e-9)


def test_start_time_sign_of_difference_does_not_matter():
    time, value = growing_sine(4.8e-9)
    assert rt.start_time(time, -value, 0.0) == pytest.approx(rt.start_time(time, value, 0.0), abs=1e-9)


def test_stopped_stage_fails():
    time = np.arange(0.0, 20e-9, 1e-12)
    held = np.full_like(time, 1.1)
    with pytest.raises(rt.RingTableError):
        rt.start_time(time, held, 1e-9)


def test_start_garbled_wave_fails():
    time, value = growing_sine(4.8e-9)
    value[50] = np.inf
    with pytest.raises(rt.RingTableError):
        rt.start_time(time, value, 0.0)


# ------------------------------------------------------------------------------
# Quadrature
# ------------------------------------------------------------------------------
def phase_edges(period, offsets, cycles=6):
    starts = np.arange(cycles) * period
    return [starts + offset for offset in offsets]


def test_quarter_errors_known_answer():
    # 1.6 ns period with 90 deg early by 10 ps and 270 deg late by 5 ps
    edges = phase_edges(1.6e-9, [0.0, 390e-12, 800e-12, 1205e-12])
    errors = rt.quarter_errors(edges)
    assert errors == pytest.approx([-10e-12, 10e-12, 5e-12, -5e-12], abs=1e-15)


def test_quarter_errors_scale_with_period():
    # the same error in phase at 1.2 ns reads 4/3 larger at 1.6 ns
    period = 1.2e-9
    edges = phase_edges(period, [0.0, period / 4 + 6e-12, period / 2, 3 * period / 4])
    errors = rt.quarter_errors(edges)
    assert errors[0] == pytest.approx(8e-12, abs=1e-15)
    assert errors[1] == pytest.approx(-8e-12, abs=1e-15)


@pytest.mark.parametrize("late", [1, 3])
def test_quarter_worst_found_in_either_quarter(late):
    offsets = [0.0, 400e-12, 800e-12, 1200e-12]
    offsets[late] += 12e-12
    worst = np.max(np.abs(rt.quarter_errors(phase_edges(1.6e-9, offsets))))
    assert worst == pytest.approx(12e-12, abs=1e-15)


def test_quarter_swapped_phases_fail():
    # 180 deg ahead of 90 deg leaves no 180 deg edge after 90 deg in the cycle
    edges = phase_edges(1.6e-9, [0.0, 800e-12, 400e-12, 1200e-12])
    with pytest.raises(rt.RingTableError):
        rt.quarter_errors(edges)


def test_quarter_missing_phase_fails():
    edges = phase_edges(1.6e-9, [0.0, 400e-12, 800e-12, 1200e-12])
    edges[2] = np.array([])
    with pytest.raises(rt.RingTableError):
        rt.quarter_errors(edges)


def test_read_columns_wrong_width_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 1 2\n1e-12 1 2\n")
    with pytest.raises(rt.RingTableError):
        rt.read_columns(path, 4)


# ------------------------------------------------------------------------------
# Band step and span
# ------------------------------------------------------------------------------
def linear_table(steps, span=50e6):
    """Bands falling by the given steps from 900 MHz, each with the same fine range."""
    tops = 900e6 - np.concatenate(([0.0], np.cumsum(steps)))
    return np.array([[top - span + span * fine / 127 for fine in range(128)] for top in tops])


def test_band_step_ratio_known_answer():
    # bands 20 MHz apart with 50 MHz of fine range: 0.4
    step, span, ratio = rt.band_step(linear_table([20e6] * 31), [5, 6, 7])
    assert (step, span) == (pytest.approx(20e6), pytest.approx(50e6))
    assert ratio == pytest.approx(0.4)


@pytest.mark.parametrize("swap", [False, True])
def test_band_step_takes_the_worst_pair(swap):
    steps = [15e6] * 31
    steps[10 if swap else 11] = 18e6
    _, _, ratio = rt.band_step(linear_table(steps), [10, 11, 12])
    assert ratio == pytest.approx(18e6 / 50e6)


@pytest.mark.parametrize("narrow", [10, 11])
def test_band_step_takes_the_smaller_range_of_a_pair(narrow):
    table = linear_table([15e6] * 31)
    table[narrow] = table[narrow, 0] + 0.8 * (table[narrow] - table[narrow, 0])
    step, span, ratio = rt.band_step(table, [10, 11])
    assert span == pytest.approx(40e6)
    # the narrowed band loses 10 MHz at its top, which widens the step at fine 127 when it is the lower band
    assert step == pytest.approx(15e6 if narrow == 10 else 25e6)
    assert ratio == pytest.approx(step / 40e6)


def test_band_step_reads_either_code_end():
    table = linear_table([15e6] * 31)
    table[11, 0] -= 3e6
    step, _, _ = rt.band_step(table, [10, 11])
    assert step == pytest.approx(18e6)


def test_band_step_without_neighbours_fails():
    with pytest.raises(rt.RingTableError):
        rt.band_step(linear_table([15e6] * 31), [4, 9])
    with pytest.raises(rt.RingTableError):
        rt.band_step(linear_table([15e6] * 31), [])


def test_table_ranges():
    table = true_law().table()
    ranges = rt.table_ranges(table)
    assert ranges[0] == (table[0, 0], table[0, 127])
    assert len(ranges) == 32


# ------------------------------------------------------------------------------
# Band capacitance
# ------------------------------------------------------------------------------
def ring_netlist(tmp_path, couple="", unit_count=(1, 2, 4, 8, 16), bits=5):
    """A ring of eight band banks with 1 um2 capacitor units and no wiring but couple."""
    bank = [".subckt bank node " + " ".join(f"sel{bit} selb{bit}" for bit in range(bits)) + " vdd vss"]
    for bit in range(bits):
        bank.append(f"xc{bit} top{bit} vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={unit_count[bit]}")
        bank.append(f"xn{bit} node sel{bit} top{bit} vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 "
                    f"m={unit_count[bit]} ad=0.2 as=0.5 pd=2 ps=2")
        bank.append(f"xp{bit} node selb{bit} top{bit} vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 "
                    f"m={unit_count[bit]} ad=0.2 as=0.5 pd=2 ps=2")
    bank += [couple, ".ends bank"]
    pins = " ".join(f"sel{bit} selb{bit}" for bit in range(bits))
    ring = [".subckt ring " + " ".join(f"p{phase}" for phase in rt.PHASES) + " " + pins + " vdd vss"]
    ring += [f"xb{phase} p{phase} {pins} vdd vss bank" for phase in rt.PHASES]
    ring += ["xinv sel0 selb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15", ".ends ring"]
    path = tmp_path / "ring.spice"
    path.write_text("\n".join(bank + ring) + "\n")
    return path


def test_band_capacitance_adds_the_units_that_are_on(tmp_path):
    bands = rt.BandCapacitance(ring_netlist(tmp_path))
    unit = 10e-15
    found = bands.capacitance(unit)
    # each unit: 1 um2 at the unit value and 2 x 0.5 um2 of diffusion
    per_unit = unit + 2 * 0.5 * rt.JUNCTION_F_PER_UM2
    for band in (0, 1, 6, 31):
        assert found[band] == pytest.approx(band * per_unit, rel=1e-9)


def test_band_capacitance_sees_a_floating_neighbour_through_its_coupling(tmp_path):
    # 1 fF between the plates of bits 0 and 1: seen in series with bit 1's
    # ground when bit 0 is on alone, and not at all when both are on
    bands = rt.BandCapacitance(ring_netlist(tmp_path, couple="cc top0 top1 1f"))
    unit = 10e-15
    found = bands.capacitance(unit)
    ground = 2 * (unit + 2 * 0.5 * rt.JUNCTION_F_PER_UM2)
    per_unit = unit + 2 * 0.5 * rt.JUNCTION_F_PER_UM2
    assert found[1] == pytest.approx(per_unit + 1e-15 * ground / (1e-15 + ground), rel=1e-9)
    assert found[3] == pytest.approx(3 * per_unit, rel=1e-9)


def test_band_capacitance_without_a_bit_fails(tmp_path):
    with pytest.raises(rt.RingTableError):
        rt.BandCapacitance(ring_netlist(tmp_path, bits=4))


def test_band_capacitance_of_the_schematic_ring(tmp_path):
    # the schematic bank has no wiring: 2 um x 2 um units, 0.244 um2 of diffusion a switch
    cells = tmp_path / "cells.spice"
    cells.write_text("".join((rt.ROOT / "cells" / f"{name}.sp").read_text()
                             for name in ("ring", "ring_band", "ring_stage", "ring_dac")))
    found = rt.BandCapacitance(cells).capacitance(3e-15)
    per_unit = 4 * 3e-15 + 2 * 0.244 * rt.JUNCTION_F_PER_UM2
    assert found[31] - found[0] == pytest.approx(31 * per_unit, rel=1e-6)
    assert found[16] - found[15] == pytest.approx(per_unit, rel=1e-6)


# ------------------------------------------------------------------------------
# Ring law
# ------------------------------------------------------------------------------
class StandInBands:
    """Band capacitance of a binary bank with 30% wiring on the smallest bit."""
    wires = np.array([4.0, 7.0, 13.0, 22.0, 36.0]) * 1e-15
    areas = np.array([4.0, 8.0, 16.0, 32.0, 64.0])

    def capacitance(self, unit):
        bits = np.array([[(band >> bit) & 1 for bit in range(5)] for band in range(32)])
        return 400e-15 + bits @ (self.wires + unit * self.areas)


TRUE_LAW = dict(unit=3.2e-15, shape=np.array([0.95, 0.52, 0.05, -0.01]), alpha=np.array([0.60, -0.13]))


def true_law():
    bands = StandInBands()
    return rt.RingLaw(TRUE_LAW["unit"], bands.capacitance(TRUE_LAW["unit"]), TRUE_LAW["shape"],
                      TRUE_LAW["alpha"])


def test_law_recovers_a_known_ring():
    truth = true_law().table()
    codes = list(rt.LAW_CODES) + [(16, 60)]
    law = rt.fit_law(StandInBands(), codes, [truth[code] for code in codes])
    assert law.unit == pytest.approx(TRUE_LAW["unit"], rel=0.02)
    assert np.max(np.abs(law.table() / truth - 1.0)) < 20e-6


def test_law_fine_axis_is_not_the_current():
    # the fine code's 14.4% of current moves the law's ring by about 8%
    table = true_law().table()
    assert 1.06 < table[16, 127] / table[16, 0] < 1.10
    assert (1.0 + rt.FINE_UNIT_SHARE * 127) == pytest.approx(1.144, abs=1e-3)


@pytest.mark.parametrize("damage", ["fine doubled", "bands swapped"])
def test_a_table_with_a_wrong_axis_fails_the_check(damage):
    truth = true_law().table()
    measured = {(band, fine): truth[band, fine] for band in (0, 15, 16, 31) for fine in (0, 127)}
    assert max(abs(error) for error in rt.table_errors(truth, measured).values()) < 1e-9
    wrong = truth.copy()
    if damage == "fine doubled":
        wrong = truth[:, :1] + 2.0 * (truth - truth[:, :1])
    else:
        wrong = truth[::-1]
    assert max(abs(error) for error in rt.table_errors(wrong, measured).values()) > 1.0


def test_law_fit_from_a_wrong_axis_misses_the_ring():
    # codes read with the fine axis doubled give a law that misses the true ring by steps
    truth = true_law().table()
    doubled = truth[:, :1] + 2.0 * (truth - truth[:, :1])
    codes = list(rt.LAW_CODES) + [(16, 60)]
    law = rt.fit_law(StandInBands(), codes, [doubled[code] for code in codes])
    measured = {(band, fine): truth[band, fine] for band in range(32) for fine in (0, 127)}
    assert max(abs(error) for error in rt.table_errors(law.table(), measured).values()) > 10.0


def test_table_errors_reject_garbled_input():
    truth = true_law().table()
    with pytest.raises(rt.RingTableError):
        rt.table_errors(truth, {})
    with pytest.raises(rt.RingTableError):
        rt.table_errors(truth, {(3, 0): float("nan")})
    with pytest.raises(rt.RingTableError):
        rt.table_errors(truth[:, ::-1], {(3, 0): truth[3, 0]})


@pytest.mark.parametrize("codes", [list(rt.LAW_CODES)[:6],
                                   [(31, 127), (28, 127), (20, 127), (4, 0), (0, 0), (1, 0), (2, 0)]])
def test_law_with_too_few_codes_fails(codes):
    truth = true_law().table()
    with pytest.raises(rt.RingTableError):
        rt.fit_law(StandInBands(), codes, [truth[code] for code in codes])


def test_law_with_a_garbled_frequency_fails():
    truth = true_law().table()
    hz = [truth[code] for code in rt.LAW_CODES]
    hz[2] = float("nan")
    with pytest.raises(rt.RingTableError):
        rt.fit_law(StandInBands(), rt.LAW_CODES, hz)


def test_nearest_code_known_answer():
    table = true_law().table()
    band, fine = rt.nearest_code(table, 625e6)
    assert abs(table[band, fine] - 625e6) <= 0.5 * (table[band, 127] - table[band, 0]) / 127 * 1.2
    middles = 0.5 * (table[:, 0] + table[:, 127])
    holding = [b for b in range(32) if table[b, 0] <= 625e6 <= table[b, 127]]
    assert band == min(holding, key=lambda b: abs(middles[b] - 625e6))


def test_nearest_code_beyond_the_range_takes_the_end():
    table = true_law().table()
    assert rt.nearest_code(table, 10e9) == (0, 127)
    assert rt.nearest_code(table, 1e6) == (31, 0)


def test_checked_table_rejects_shape_and_values():
    with pytest.raises(rt.RingTableError):
        rt.checked_table(np.ones((32, 127)))
    table = true_law().table()
    table[3, 3] = -1.0
    with pytest.raises(rt.RingTableError):
        rt.checked_table(table)


def stand_in_runs(truth, low_at_625=450e-6, seen=None):
    """run_sequences for a ring that follows truth, read low by the square of
    frequency in unpaced windows."""
    def runs(sequences, cells, workdir, vdd, jobs=1):
        found = []
        for sequence in sequences:
            if seen is not None:
                seen.append(sequence)
            piece = []
            for code, pace in zip(sequence.codes, sequence.paces):
                hz = truth[code]
                piece.append(hz if pace else hz * (1.0 - low_at_625 * (hz / 625e6) ** 2))
            found.append(piece)
        return found, rt.Cost(len(sequences), 1000 * len(sequences), 3000 * len(sequences), 1.0)
    return runs


def test_model_table_is_exact_at_its_anchor(monkeypatch, tmp_path):
    truth = true_law().table()
    seen = []
    monkeypatch.setattr(rt, "run_sequences", stand_in_runs(truth, seen=seen))
    monkeypatch.setattr(rt, "write_cells", lambda header, netlist, workdir: tmp_path / "cells.spice")
    monkeypatch.setattr(rt, "BandCapacitance", lambda cells: StandInBands())
    result = rt.model_table("header", "netlist", tmp_path, 1.8, 625e6)
    assert [sequence.name for sequence in seen] == ["law", "anchor"]
    assert seen[0].codes == list(rt.LAW_CODES)
    assert seen[1].codes == [result.anchor, result.anchor] and seen[1].paces[1] == rt.EXACT_PACE
    assert result.table[result.anchor] == pytest.approx(truth[result.anchor], rel=1e-12)
    assert abs(result.table[result.anchor] - 625e6) < 0.25e6
    assert np.max(np.abs(result.table / truth - 1.0)) < 30e-6
    assert result.cost.points == 2000
    lines = result.lines()
    assert sum(line.endswith("law") for line in lines) == 32
    assert sum("measured" in line for line in lines) == len(rt.LAW_CODES) + 1


def test_model_table_with_disagreeing_anchor_windows_fails(monkeypatch, tmp_path):
    truth = true_law().table()
    monkeypatch.setattr(rt, "run_sequences", stand_in_runs(truth, low_at_625=0.02))
    monkeypatch.setattr(rt, "write_cells", lambda header, netlist, workdir: tmp_path / "cells.spice")
    monkeypatch.setattr(rt, "BandCapacitance", lambda cells: StandInBands())
    with pytest.raises(rt.RingTableError):
        rt.model_table("header", "netlist", tmp_path, 1.8, 625e6)


# ------------------------------------------------------------------------------
# Band sweep
# ------------------------------------------------------------------------------
def test_locator_places_the_bands_of_a_smooth_ring():
    truth = true_law().table()
    bands = StandInBands()
    # the locator's own capacitance differs from the stand-in's, as it may from the ring's
    ends = rt.locate(bands, rt.LOCATOR_CODES, [truth[code] for code in rt.LOCATOR_CODES])
    assert ends.shape == (32, 2)
    assert np.max(np.abs(ends[:, 0] / truth[:, 0] - 1.0)) < 0.01
    assert np.max(np.abs(ends[:, 1] / truth[:, 127] - 1.0)) < 0.01


def sweep_with(monkeypatch, tmp_path, truth, seen=None):
    monkeypatch.setattr(rt, "run_sequences", stand_in_runs(truth, seen=seen))
    monkeypatch.setattr(rt, "write_cells", lambda header, netlist, workdir: tmp_path / "cells.spice")
    monkeypatch.setattr(rt, "BandCapacitance", lambda cells: StandInBands())
    return rt.band_sweep("header", "netlist", tmp_path, 1.8)


def test_sweep_reads_every_reaching_band_at_both_ends(monkeypatch, tmp_path):
    truth = true_law().table()
    seen = []
    sweep = sweep_with(monkeypatch, tmp_path, truth, seen)
    reaching = [band for band in range(32) if truth[band, 127] >= 590e6 and truth[band, 0] <= 660e6]
    assert set(reaching) <= set(sweep.ends)
    ranges = rt.sweep_ranges(sweep)
    for band in reaching:
        assert ranges[band][0] == pytest.approx(truth[band, 0], rel=3e-4)
        assert ranges[band][1] == pytest.approx(truth[band, 127], rel=3e-4)
    assert sweep.fastest == max(reaching, key=lambda band: truth[band, 127])
    steps = rt.largest_step(sweep.pairs, [sweep.fastest])
    assert steps == pytest.approx(max(abs(truth[sweep.fastest, b] - truth[sweep.fastest, a])
                                      for a, b in rt.STEP_PAIRS), rel=1e-9)
    assert [sequence.name for sequence in seen] == ["locator", "sweep"]
    sweep_run = seen[1]
    paced = [code for code, pace in zip(sweep_run.codes, sweep_run.paces) if pace]
    assert sorted(set(paced)) == sorted({(sweep.fastest, fine) for pair in rt.STEP_PAIRS for fine in pair})
    assert rt.cover_pct(ranges) == pytest.approx(100.0)


def test_sweep_fails_when_the_locator_misplaces_the_bands(monkeypatch, tmp_path):
    truth = true_law().table()
    # odd bands 2% slow, which no smooth law follows
    bent = truth.copy()
    bent[1::2] *= 0.98
    with pytest.raises(rt.RingTableError):
        sweep_with(monkeypatch, tmp_path, bent)


# ------------------------------------------------------------------------------
# Supply sensitivity
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("others", [[625.05e6, 624.9e6], [624.9e6, 625.05e6]])
def test_largest_change_either_side(others):
    assert rt.largest_change_ppm(625e6, others) == pytest.approx(160.0)


def test_largest_change_garbled_input_fails():
    with pytest.raises(rt.RingTableError):
        rt.largest_change_ppm(625e6, [])
    with pytest.raises(rt.RingTableError):
        rt.largest_change_ppm(625e6, [float("nan")])
    with pytest.raises(rt.RingTableError):
        rt.largest_change_ppm(0.0, [625e6])


# ------------------------------------------------------------------------------
# Proportional step
# ------------------------------------------------------------------------------
def stepped_crossings(first, second, edge, tau, stop=60e-9):
    # period moves from 1/first to 1/second with an exponential tail after the edge
    times = [0.0]
    while times[-1] < stop:
        now = times[-1]
        hz = first if now < edge else second + (first - second) * np.exp(-(now - edge) / tau)
        times.append(now + 1.0 / hz)
    return np.array(times)


@pytest.mark.parametrize("first, second", [(638e6, 639e6), (639e6, 638e6)])
def test_step_settling_known_answer(first, second):
    crossings = stepped_crossings(first, second, 20e-9, 2e-9)
    step, settle = rt.step_settling(crossings, 20e-9, (10e-9, 20e-9), (40e-9, 60e-9))
    assert step == pytest.approx(second - first, rel=1e-3)
    # 10% of the step is left after 2 ns * ln 10, give or take one period
    assert settle == pytest.approx(2e-9 * np.log(10), abs=1.7e-9)


def test_step_settling_without_step_fails():
    crossings = stepped_crossings(638e6, 638e6, 20e-9, 2e-9)
    with pytest.raises(rt.RingTableError):
        rt.step_settling(crossings, 20e-9, (10e-9, 20e-9), (40e-9, 60e-9))


# ------------------------------------------------------------------------------
# Closed netlist
# ------------------------------------------------------------------------------
CELLS = """* cells
.subckt ring a b vdd vss
xstage a b vdd vss ring_stage
+ w=1
.ends
.subckt ring_stage a b vdd vss
m1 a b vss vss nfet w=1 l=1
.ends
.subckt rx_amp a b
r1 a b 1k
.ends
"""


def closed_inputs(tmp_path, extra=""):
    (tmp_path / "load.sp").write_text(".subckt clk_load node vdd vss\nc1 node vss 1f\n.ends\n")
    (tmp_path / "header.spice").write_text(
        f".include {tmp_path / 'load.sp'}\n.include /opt/pdk/models.spice\n.temp 125\n")
    (tmp_path / "cells.spice").write_text(CELLS + extra)
    return [tmp_path / "header.spice", tmp_path / "cells.spice"]


def test_closed_netlist_keeps_what_the_roots_reach(tmp_path):
    text = rt.closed_netlist(closed_inputs(tmp_path), roots=("ring", "clk_load"))
    assert ".subckt ring_stage a b vdd vss" in text
    assert "xstage a b vdd vss ring_stage w=1" in text
    assert "c1 node vss 1f" in text
    assert "rx_amp" not in text
    assert ".include /opt/pdk/models.spice" in text
    assert ".temp 125" in text


def test_closed_netlist_is_the_same_in_either_order(tmp_path):
    paths = closed_inputs(tmp_path)
    assert rt.closed_netlist(paths, ("ring", "clk_load")) == rt.closed_netlist(paths[::-1], ("ring", "clk_load"))


def test_closed_netlist_takes_an_equal_second_definition(tmp_path):
    paths = closed_inputs(tmp_path, ".subckt ring_stage a b vdd vss\nm1 a b  vss vss nfet w=1 l=1\n.ends\n")
    assert rt.closed_netlist(paths, ("ring",)).count(".subckt ring_stage") == 1


def test_closed_netlist_different_definitions_fail(tmp_path):
    paths = closed_inputs(tmp_path, ".subckt ring_stage a b vdd vss\nm1 a b vss vss nfet w=2 l=1\n.ends\n")
    with pytest.raises(rt.RingTableError):
        rt.closed_netlist(paths, ("ring",))


@pytest.mark.parametrize("extra", [".subckt open a\nr1 a 0 1\n", ".ends\n"])
def test_closed_netlist_unbalanced_fails(tmp_path, extra):
    with pytest.raises(rt.RingTableError):
        rt.closed_netlist(closed_inputs(tmp_path, extra), ("ring",))


def test_closed_netlist_missing_root_fails(tmp_path):
    with pytest.raises(rt.RingTableError):
        rt.closed_netlist(closed_inputs(tmp_path), ("ring", "clk_buf"))
