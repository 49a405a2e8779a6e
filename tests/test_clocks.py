# ==============================================================================
# test_clocks.py  word and divided-clock timing at the ports
# ==============================================================================
import numpy as np
import pytest

from hakro import clocks

NS = 1e-9


def ramp_clock(period_s, delay_s, edge_s, stop_s, vdd=1.8, step_s=1e-12):
    """A clock of linear edges edge_s long (0 to 100%), high for the first half of each period."""
    time_s = np.arange(0.0, stop_s, step_s)
    phase = np.mod(time_s - delay_s, period_s)
    rising = np.clip(phase / edge_s, 0, 1)
    falling = np.clip((phase - period_s / 2) / edge_s, 0, 1)
    return time_s, vdd * (rising - falling) * (time_s >= delay_s)


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------
def test_transitions_take_twenty_to_eighty_percent():
    time_s, value = ramp_clock(6.4 * NS, 1 * NS, 100e-12, 30 * NS)
    rise, fall = clocks.transitions(time_s, value, 0.36, 1.44)
    assert np.allclose(rise / NS, 0.060, atol=2e-3)
    assert np.allclose(fall / NS, 0.060, atol=2e-3)


def test_transitions_tell_a_slow_fall_from_a_fast_rise():
    time_s = np.arange(0.0, 20 * NS, 1e-12)
    phase = np.mod(time_s, 8 * NS)
    value = 1.8 * np.clip(phase / 50e-12, 0, 1) - 1.8 * np.clip((phase - 4 * NS) / 200e-12, 0, 1)
    rise, fall = clocks.transitions(time_s, value, 0.36, 1.44)
    assert np.allclose(rise / NS, 0.030, atol=2e-3)
    assert np.allclose(fall / NS, 0.120, atol=2e-3)


def test_transitions_fail_on_a_clock_that_never_swings():
    time_s = np.linspace(0, 10 * NS, 1000)
    with pytest.raises(clocks.ClockError):
        clocks.transitions(time_s, np.full(time_s.size, 0.9), 0.36, 1.44)
    with pytest.raises(clocks.ClockError):
        clocks.transitions(time_s, np.full(time_s.size, 0.9), 1.44, 0.36)


def test_crossings_fail_on_garbled_waves():
    with pytest.raises(clocks.ClockError):
        clocks.crossings(np.arange(3.0), np.array([0.0, np.nan, 1.0]), 0.5)
    with pytest.raises(clocks.ClockError):
        clocks.crossings(np.arange(3.0), np.arange(4.0), 0.5)


def test_falling_crossings_are_not_rising_ones():
    time_s, value = ramp_clock(4 * NS, 0.5 * NS, 100e-12, 10 * NS)
    rises = clocks.crossings(time_s, value, 0.9)
    falls = clocks.crossings(time_s, value, 0.9, -1)
    assert np.allclose(rises / NS, [0.55, 4.55, 8.55], atol=2e-3)
    assert np.allclose(falls / NS, [2.55, 6.55], atol=2e-3)


# ------------------------------------------------------------------------------
# Word against ck156
# ------------------------------------------------------------------------------
FALLS = np.array([3.2, 9.6, 16.0]) * NS


def test_fall_offsets_keep_their_sign():
    changes = np.array([3.3, 9.5, 16.25]) * NS
    assert np.allclose(clocks.fall_offsets(changes, FALLS) / NS, [0.1, -0.1, 0.25])
    # unequal offsets given in the other order come back in time order
    assert np.allclose(clocks.fall_offsets(changes[::-1], FALLS) / NS, [0.1, -0.1, 0.25])


def test_fall_offsets_fail_without_changes_or_falls():
    with pytest.raises(clocks.ClockError):
        clocks.fall_offsets([], FALLS)
    with pytest.raises(clocks.ClockError):
        clocks.fall_offsets([1 * NS], [])


def test_word_margins_are_setup_then_hold():
    rises = np.array([0.0, 6.4, 12.8, 19.2]) * NS
    changes = np.array([3.5, 9.8, 16.0]) * NS
    setup_s, hold_s = clocks.word_margins(changes, rises)
    assert setup_s == pytest.approx(2.9 * NS)
    assert hold_s == pytest.approx(3.2 * NS)
    # a change late in its cycle shortens setup, not hold
    setup_s, hold_s = clocks.word_margins(np.array([3.5, 11.0]) * NS, rises)
    assert setup_s == pytest.approx(1.8 * NS)
    assert hold_s == pytest.approx(3.5 * NS)


def test_word_margins_need_a_change_between_rises():
    with pytest.raises(clocks.ClockError):
        clocks.word_margins(np.array([0.5]) * NS, np.array([1.0, 7.4]) * NS)


def test_missed_words_count_quiet_cycles_inside_the_span():
    rises = 6.4 * NS * np.arange(6)
    changes = np.array([3.3, 3.4, 16.0, 29.0]) * NS
    # cycles 0-1, 1-2, 2-3, 3-4, 4-5: changes in the first, third and fifth
    assert clocks.missed_words(changes, rises, (0, 40 * NS)) == (2, 5)
    assert clocks.missed_words(changes, rises, (12 * NS, 40 * NS)) == (1, 3)
    assert clocks.missed_words([], rises, (0, 40 * NS)) == (5, 5)


def test_missed_words_fail_on_a_span_without_a_cycle():
    with pytest.raises(clocks.ClockError):
        clocks.missed_words([1 * NS], 6.4 * NS * np.arange(3), (1 * NS, 5 * NS))

