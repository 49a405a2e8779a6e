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


# ------------------------------------------------------------------------------
# Codes and inputs
# ------------------------------------------------------------------------------
def test_settle_from_the_code_change():
    codes = [(3, 0), (3, 1), (3, 63), (3, 64), (3, 65), (1, 65), (20, 65), (20, 62), (20, 62)]
    expected = [rt.FIRST_SETTLE_NS, rt.UNIT_SETTLE_NS, rt.FINE_SETTLE_NS, rt.FINE_SETTLE_NS, rt.UNIT_SETTLE_NS,
                rt.BAND_SETTLE_NS, rt.FAR_BAND_SETTLE_NS, rt.FINE_SETTLE_NS, rt.NEXT_SETTLE_NS]
    assert rt.settle_times(codes) == expected


def test_settle_one_fine_unit_outlasts_the_vtop_kick():
    # the drawn ring's kick after one fine unit decays within 8 ns
    assert rt.settle_times([(3, 126), (3, 127), (3, 127)])[1:] == [rt.UNIT_SETTLE_NS, rt.NEXT_SETTLE_NS]
    assert rt.UNIT_SETTLE_NS >= 8.0 > rt.NEXT_SETTLE_NS


def test_settle_band_move_switching_capacitors_on_is_far():
    # 16 to 15, 4 to 3 and 3 to 4 switch bits above bit 0 on; 5 to 4 and 3 to 2
    # only switch off, and 2 to 1 switches bit 0 on
    settles = rt.settle_times([(16, 0), (15, 0), (5, 0), (4, 0), (3, 0), (2, 0), (1, 0)])
    assert settles[1:] == [rt.FAR_BAND_SETTLE_NS, rt.FAR_BAND_SETTLE_NS, rt.BAND_SETTLE_NS, rt.FAR_BAND_SETTLE_NS,
                           rt.BAND_SETTLE_NS, rt.BAND_SETTLE_NS]
    assert rt.settle_times([(3, 0), (4, 0)])[1] == rt.FAR_BAND_SETTLE_NS


def test_settle_band_and_lsb_together_is_far():
    assert rt.settle_times([(5, 10), (6, 11)]) == [rt.FIRST_SETTLE_NS, rt.FAR_BAND_SETTLE_NS]


def test_schedule_opens_after_settle():
    starts, opens = rt.schedule([10.0, 2.0], 6.0)
    assert starts == [rt.START_NS, rt.START_NS + 16.0]
    assert opens == [rt.START_NS + 10.0, rt.START_NS + 18.0]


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


def test_empty_sequence_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    with pytest.raises(rt.RingTableError):
        rt.run_sequences([[]], header, header, tmp_path, 1.8)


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
# Model table
# ------------------------------------------------------------------------------
def smooth_hz(band, fine):
    # period quadratic in band, fine curve bowed by a share that moves with band
    period = 1.2e-9 + 0.027e-9 * band + 0.00025e-9 * band ** 2
    low = 1.0 / period
    share = fine / 127 + (-0.06 + 0.001 * band) * (fine / 127) * (1 - fine / 127)
    return low * (1.0 + 0.085 * share)


def smooth_table():
    return np.array([[smooth_hz(band, fine) for fine in range(128)] for band in range(32)])


def grid_of(hz):
    return {code: hz(*code) for codes in rt.grid_sequences() for code in codes}


def test_grid_holds_ends_and_shape_codes():
    codes = [code for codes in rt.grid_sequences() for code in codes]
    assert {band for band, fine in codes if fine == 0} == set(rt.GRID_BANDS)
    assert {band for band, fine in codes if fine == rt.FINE_MAX} == set(rt.GRID_BANDS)
    assert {band for band, fine in codes if fine == rt.FINE_MID} == set(rt.SHAPE_BANDS)


def test_table_from_grid_recovers_a_smooth_ring():
    table = rt.table_from_grid(grid_of(smooth_hz))
    truth = smooth_table()
    assert table.shape == (32, 128)
    assert np.max(np.abs(table / truth - 1.0)) < 2e-5


def test_table_from_grid_follows_the_bow():
    # a straight fine curve would miss the middle by 6% of the fine range
    table = rt.table_from_grid(grid_of(smooth_hz))
    span = smooth_hz(16, 127) - smooth_hz(16, 0)
    assert abs(table[16, 64] - smooth_hz(16, 64)) < 1e-3 * span


def test_table_from_grid_missing_code_fails():
    grid = grid_of(smooth_hz)
    del grid[(rt.SHAPE_BANDS[1], rt.FINE_MID)]
    with pytest.raises(rt.RingTableError):
        rt.table_from_grid(grid)


def test_table_from_grid_garbled_code_fails():
    grid = grid_of(smooth_hz)
    grid[(rt.GRID_BANDS[2], 0)] = float("nan")
    with pytest.raises(rt.RingTableError):
        rt.table_from_grid(grid)


def test_nearest_code_known_answer():
    table = smooth_table()
    band, fine = rt.nearest_code(table, 625e6)
    assert abs(table[band, fine] - 625e6) <= 0.5 * abs(table[band, fine + 1] - table[band, fine]) + 1.0
    # the chosen band holds 625 MHz nearest its middle
    middles = {b: 0.5 * (table[b, 0] + table[b, 127]) for b in range(32) if table[b, 0] <= 625e6 <= table[b, 127]}
    assert band == min(middles, key=lambda b: abs(middles[b] - 625e6))


def test_nearest_code_beyond_the_range_takes_the_end():
    table = smooth_table()
    assert rt.nearest_code(table, 2e9) == (0, 127)
    assert rt.nearest_code(table, 1e8) == (31, 0)


def test_step_correction_known_answer():
    # coarse frequencies 1200 ppm low at 625 MHz, growing with f squared
    table = smooth_table()
    exact = table * (1.0 + 1200e-6 * (table / 625e6) ** 2)
    coarse_a, coarse_b = table[12, 60], table[3, 50]
    anchors = [(coarse_a, exact[12, 60]), (coarse_b, exact[3, 50])]
    assert np.max(np.abs(rt.step_correction(table, anchors) / exact - 1.0)) < 1e-9
    assert np.max(np.abs(rt.step_correction(table, anchors[::-1]) / exact - 1.0)) < 1e-9


def test_step_correction_close_anchors_scale_evenly():
    table = smooth_table()
    anchors = [(625e6, 625.5e6), (626e6, 626.5e6 + 1.0)]
    ratio = np.mean([625.5 / 625, (626.5e6 + 1.0) / 626e6])
    assert np.allclose(rt.step_correction(table, anchors), table * ratio, rtol=1e-12)


@pytest.mark.parametrize("anchors", [[], [(625e6, float("nan"))], [(0.0, 625e6)]])
def test_step_correction_bad_anchor_fails(anchors):
    with pytest.raises(rt.RingTableError):
        rt.step_correction(smooth_table(), anchors)


def test_checked_table_rejects_shape_and_values():
    with pytest.raises(rt.RingTableError):
        rt.checked_table(np.ones((32, 127)))
    table = smooth_table()
    table[3, 3] = -1.0
    with pytest.raises(rt.RingTableError):
        rt.checked_table(table)


def test_model_table_with_a_stand_in_simulator(monkeypatch, tmp_path):
    # the coarse runs read 1200 ppm low at 625 MHz, the exact runs read the truth
    asked = []

    def fake_runs(sequences, header, netlist, workdir, vdd, jobs=1, window=rt.WINDOW_NS,
                  step_ps=rt.TABLE_STEP_PS, least=rt.MIN_CROSSINGS, name="ring"):
        asked.append((step_ps, [list(codes) for codes in sequences]))
        low = 1.0 - (1200e-6 if step_ps == rt.TABLE_STEP_PS else 0.0)
        return [[smooth_hz(*code) * (1.0 - (1.0 - low) * (smooth_hz(*code) / 625e6) ** 2) for code in codes]
                for codes in sequences]

    monkeypatch.setattr(rt, "run_sequences", fake_runs)
    table = rt.model_table("header", "netlist", tmp_path, 1.8)
    truth = smooth_table()
    assert table.shape == (32, 128)
    assert [step for step, _ in asked] == [rt.TABLE_STEP_PS, rt.EXACT_STEP_PS]
    anchors = [code for codes in asked[1][1] for code in codes]
    assert len(anchors) == 2
    for code in anchors:
        assert table[code] == pytest.approx(truth[code], rel=1e-9)
    assert np.max(np.abs(table / truth - 1.0)) < 3e-5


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
        rt.band_step(smooth_table(), [4, 9])
    with pytest.raises(rt.RingTableError):
        rt.band_step(smooth_table(), [])


def test_table_ranges():
    ranges = rt.table_ranges(smooth_table())
    assert ranges[0] == (smooth_hz(0, 0), smooth_hz(0, 127))
    assert len(ranges) == 32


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


def test_nearest_measured_known_answer():
    grid = {(0, 127): 713e6, (5, 64): 640e6, (10, 0): 560e6}
    assert rt.nearest_measured(grid, 625e6) == (5, 64)
    assert rt.nearest_measured(grid, 750e6) == (0, 127)
    assert rt.nearest_measured(grid, 500e6) == (10, 0)


def test_nearest_measured_rejects_empty_or_bad_grid():
    with pytest.raises(rt.RingTableError):
        rt.nearest_measured({}, 625e6)
    with pytest.raises(rt.RingTableError):
        rt.nearest_measured({(0, 0): float("nan"), (1, 0): 600e6}, 625e6)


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


# ------------------------------------------------------------------------------
# Kept runs
# ------------------------------------------------------------------------------
# A stand-in ngspice writes a 600 MHz wave for the deck's whole stop time and
# counts its calls, so a kept run shows as a call that did not happen.
FAKE_NGSPICE = """#!/usr/bin/env python3
import re, sys
from pathlib import Path
deck = Path(sys.argv[-1]).read_text()
stop = float(re.search(r"tran 5p ([0-9.e+-]+)n", deck).group(1)) * 1e-9
wave = re.search(r"wrdata (\\S+) diff", deck).group(1)
calls = Path(sys.argv[0]).parent / "calls"
calls.write_text(str(int(calls.read_text()) + 1) if calls.exists() else "1")
with open(wave, "w") as out:
    step = 1e-11
    for k in range(int(stop / step) + 1):
        t = k * step
        out.write(f"{t:.6e} {1 if (t * 600e6) % 1.0 < 0.5 else -1}\\n")
print("No error found")
"""


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "ngspice").write_text(FAKE_NGSPICE)
    (tools / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    monkeypatch.setattr(rt, "KEPT", tmp_path / "kept")
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.subckt ring a\nr1 a 0 1\n.ends\n.subckt clk_buf a\nr1 a 0 1\n.ends\n"
                      ".subckt rx_bias a\nr1 a 0 1\n.ends\n")
    return tools / "calls", header


def test_kept_run_is_read_back(fake_ngspice, tmp_path):
    calls, header = fake_ngspice
    first = rt.run_sequences([[(3, 0)], [(4, 0)]], header, header, tmp_path / "one", 1.8, jobs=2, least=2)
    assert calls.read_text() == "2"
    assert first[0][0] == pytest.approx(600e6, rel=2e-3)
    again = rt.run_sequences([[(4, 0)], [(5, 0)]], header, header, tmp_path / "two", 1.8, least=2)
    assert calls.read_text() == "3"
    assert again[0] == first[1]


def test_kept_run_differs_by_supply(fake_ngspice, tmp_path):
    calls, header = fake_ngspice
    rt.run_sequences([[(3, 0)]], header, header, tmp_path / "one", 1.8, least=2)
    rt.run_sequences([[(3, 0)]], header, header, tmp_path / "two", 1.71, least=2)
    assert calls.read_text() == "2"


def test_garbled_kept_run_fails(fake_ngspice, tmp_path):
    _, header = fake_ngspice
    rt.run_sequences([[(3, 0)]], header, header, tmp_path / "one", 1.8, least=2)
    (kept,) = (tmp_path / "kept").glob("run-*.json")
    kept.write_text('{"frequencies": [600e6, 1.0], "cpu_s": 1}')
    with pytest.raises(rt.RingTableError):
        rt.run_sequences([[(3, 0)]], header, header, tmp_path / "two", 1.8, least=2)


def test_held_lock_is_not_taken_twice(tmp_path, monkeypatch):
    monkeypatch.setattr(rt, "KEPT", tmp_path)
    first = rt.take_lock("k")
    assert first is not None
    assert rt.take_lock("k") is None
    first.close()
    assert rt.take_lock("k") is not None
