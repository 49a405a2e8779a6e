# ==============================================================================
# test_ring_table.py  ring table measurement functions
# ==============================================================================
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


def test_candidate_bands_bracket():
    coarse = {
        (0, 0): 800e6, (0, 127): 860e6,
        (4, 0): 670e6, (4, 127): 720e6,
        (8, 0): 610e6, (8, 127): 660e6,
        (12, 0): 540e6, (12, 127): 585e6,
    }
    assert rt.candidate_bands(coarse) == list(range(5, 12))


def test_reaching_bands():
    ranges = {0: (700e6, 750e6), 1: (650e6, 700e6), 2: (560e6, 600e6), 3: (500e6, 580e6)}
    assert rt.reaching_bands(ranges) == [1, 2]


# ------------------------------------------------------------------------------
# Codes and inputs
# ------------------------------------------------------------------------------
def test_settle_short_only_after_one_fine_bit():
    codes = [(3, 0), (3, 1), (3, 126), (3, 127), (4, 127), (4, 126), (4, 63), (4, 64)]
    settle, short = 10.0, rt.NEXT_SETTLE_NS
    expected = [settle, short, settle, short, settle, short, settle, settle]
    assert rt.settle_times(codes, settle) == expected


def test_predicted_bands():
    # period linear in band: 1/f from 1/800 MHz at band 0 to 1/480 MHz at band 32
    coarse = {}
    for band in (0, 8, 16, 24, 31):
        for fine, scale in ((0, 1.0), (127, 1.08)):
            coarse[(band, fine)] = scale / (1 / 800e6 + band * (1 / 480e6 - 1 / 800e6) / 32)
    bracket = list(range(1, 31))
    bands = rt.predicted_bands(coarse, bracket)
    reach = [b for b in bracket
             if 1.08 / (1 / 800e6 + b * (1 / 480e6 - 1 / 800e6) / 32) >= 590e6
             and 1 / (1 / 800e6 + b * (1 / 480e6 - 1 / 800e6) / 32) <= 660e6]
    assert bands == reach


def test_schedule_opens_after_settle():
    starts, opens = rt.schedule([10.0, 2.0], 6.0)
    assert starts == [rt.START_NS, rt.START_NS + 16.0]
    assert opens == [rt.START_NS + 10.0, rt.START_NS + 18.0]


def test_serpentine_keeps_pairs_adjacent():
    codes = rt.serpentine([5, 6], [0, 1, 126, 127])
    assert codes == [(5, 0), (5, 1), (5, 126), (5, 127), (6, 127), (6, 126), (6, 1), (6, 0)]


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


def test_measure_without_header_fails(tmp_path):
    with pytest.raises(rt.RingTableError):
        rt.measure([(0, 0)], tmp_path / "absent.spice", tmp_path / "absent.spice", tmp_path)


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
# Band search with a stand-in for the simulator
# ------------------------------------------------------------------------------
def model_hz(band, fine):
    # period linear in band, 0.4 MHz a fine code except 0.55 MHz across 63 to 64
    base = 1.0 / (1 / 820e6 + band * (1 / 450e6 - 1 / 820e6) / 31)
    return base + 0.4e6 * fine + (0.15e6 if fine >= 64 else 0.0)


def test_cover_and_step_with_model(monkeypatch, tmp_path):
    asked = []

    def fake_measure(codes, *args, **kwargs):
        asked.extend(codes)
        return [model_hz(band, fine) for band, fine in codes]

    monkeypatch.setattr(rt, "measure", fake_measure)
    cover, step, _, steps = rt.cover_and_step("header", "netlist", tmp_path)
    assert cover == pytest.approx(100.0)
    assert step == pytest.approx(0.55)

    # every reaching band is in the step table
    reaching = [b for b in range(32) if model_hz(b, 127) >= 590e6 and model_hz(b, 0) <= 660e6]
    assert {band for band, _ in steps} >= set(reaching)


def test_cover_and_step_reports_a_gap(monkeypatch, tmp_path):
    def gapped(band, fine):
        # bands 0 to 31 at 10 MHz apart with a 5 MHz fine range leave gaps
        return 800e6 - 10e6 * band + 5e6 * fine / 127

    monkeypatch.setattr(rt, "measure", lambda codes, *a, **k: [gapped(b, f) for b, f in codes])
    cover, _, _, _ = rt.cover_and_step("header", "netlist", tmp_path)
    assert cover == pytest.approx(100 * 35 / 70, abs=1.0)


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
