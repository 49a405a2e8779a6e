# ==============================================================================
# test_bits.py  word sampling, unpacking and error count
# ==============================================================================
import numpy as np
import pytest

from hakro.bits import compare_bits, count_errors, sample_words, unpack_data

VDD_V = 1.8
PERIOD_S = 6.4e-9
EDGE_S = 50e-12
Q_DELAY_S = 2e-9


def prbs7(count, state=0x7F):
    out = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        out.append(bit)
    return np.array(out, dtype=np.uint8)


def pack(bits, order=range(8)):
    """Words of q0..q15 carrying bits, with q8..q15 left at 0."""
    words = np.zeros((len(bits) // 8, 16), dtype=np.uint8)
    data = np.asarray(bits[:words.shape[0] * 8]).reshape(-1, 8)
    words[:, list(order)] = data
    return words


def digital(levels, change_s):
    """Rail-to-rail steps of EDGE_S to levels[k] at change_s[k]."""
    times, volts = [0.0], [VDD_V * levels[0]]
    for level, change in zip(levels[1:], change_s[1:]):
        times += [change, change + EDGE_S]
        volts += [volts[-1], VDD_V * level]
    return np.array(times), np.array(volts)


def lane_waves(words):
    """ck156 and q0..q15 on one time grid, each word valid Q_DELAY_S after its rise."""
    count = len(words)
    rises = PERIOD_S * (np.arange(count) + 1)
    grid = EDGE_S / 5 * np.arange(int(PERIOD_S * (count + 1.5) / (EDGE_S / 5)))
    clock_levels = np.tile([1, 0], count + 2)
    clock_changes = np.concatenate([[rise, rise + PERIOD_S / 2] for rise in np.concatenate(([0.0], rises))])
    clock = np.interp(grid, *digital(clock_levels[:len(clock_changes)], clock_changes))
    # word k appears after rise k, so the sample at rise k + 1 ns still holds word k - 1
    changes = np.concatenate(([0.0], rises + Q_DELAY_S))
    q = [np.interp(grid, *digital(np.concatenate(([0], words[:, j])), changes)) for j in range(16)]
    return grid, clock, np.array(q)


# ------------------------------------------------------------------------------
# Sampling and unpacking
# ------------------------------------------------------------------------------
def test_sample_after_rising_edge():
    words = np.random.default_rng(11).integers(0, 2, (12, 16)).astype(np.uint8)
    time, clock, q = lane_waves(words)

    instants, sampled = sample_words(time, clock, q, VDD_V / 2, 3e-9)
    assert instants[0] == pytest.approx(PERIOD_S + 3e-9 + EDGE_S / 2, abs=1e-12)
    np.testing.assert_array_equal(sampled[:len(words)], words)

    # before the q update, each rising edge still sees the previous word
    _, early = sample_words(time, clock, q, VDD_V / 2, 1e-9)
    np.testing.assert_array_equal(early[1:len(words)], words[:-1])
    assert not early[0].any()


def test_sample_threshold():
    words = np.ones((4, 16), dtype=np.uint8)
    time, clock, q = lane_waves(words)
    _, sampled = sample_words(time, clock, 0.4 * q, VDD_V / 2, 3e-9)
    assert not sampled.any()


def test_unpack_data_order():
    bits = prbs7(64)
    words = pack(bits)
    words[:, 8:] = 1
    np.testing.assert_array_equal(unpack_data(words), bits)


@pytest.mark.parametrize("bad", ["count", "length", "nan", "flat"])
def test_sample_bad_input_raises(bad):
    words = np.zeros((3, 16), dtype=np.uint8)
    time, clock, q = lane_waves(words)
    if bad == "count":
        q = q[:15]
    elif bad == "length":
        time = time[:-1]
    elif bad == "nan":
        q[3, 10] = np.nan
    else:
        clock = np.zeros_like(clock)
    with pytest.raises(ValueError):
        sample_words(time, clock, q, VDD_V / 2, 3e-9)


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------
def received_after(sent, latency, junk_seed=2):
    junk = np.random.default_rng(junk_seed).integers(0, 2, latency).astype(np.uint8)
    return np.concatenate((junk, sent))


@pytest.mark.parametrize("latency", [3, 90])
def test_exact_sequence(latency):
    sent = prbs7(600)
    received = received_after(sent, latency)
    result = compare_bits(received, sent, compare=(150, 450), min_bits=254)
    assert (result.errors, result.bits_compared, result.latency) == (0, 300, latency)


def test_planted_errors():
    sent = prbs7(600)
    received = received_after(sent, 37)
    for index in (160, 222, 401):
        received[index] ^= 1
    received[100] ^= 1                # before the compare window
    result = compare_bits(received, sent, compare=(150, 450), min_bits=254)
    assert (result.errors, result.bits_compared, result.latency) == (3, 300, 37)


def test_one_bit_offset_is_found():
    sent = prbs7(600)
    received = received_after(sent, 37)
    for wrong in (36, 38):
        errors, compared = count_errors(received, sent, wrong, 150, 450)
        assert errors > compared // 4
    assert compare_bits(received, sent, compare=(150, 450), min_bits=254).latency == 37


def test_swapped_q_order_gives_errors():
    sent = prbs7(640)
    words = pack(sent, order=reversed(range(8)))
    result = compare_bits(unpack_data(words), sent, compare=(100, 500), min_bits=254)
    assert result.errors > result.bits_compared // 8


def test_no_polarity_inversion():
    sent = prbs7(600)
    received = 1 - received_after(sent, 37)
    result = compare_bits(received, sent, compare=(150, 450), min_bits=254)
    assert result.errors > result.bits_compared // 4


def test_short_window_raises():
    sent = prbs7(600)
    received = received_after(sent, 37)[:400]
    with pytest.raises(ValueError, match="only 250 bits"):
        compare_bits(received, sent, compare=(150, 450), min_bits=254)


@pytest.mark.parametrize("received, sent", [([], [0, 1]), ([0, 1], []), ([0, 2, 1], [0, 1, 1])])
def test_bad_streams_raise(received, sent):
    with pytest.raises(ValueError):
        compare_bits(np.array(received), np.array(sent), compare=(0, 3), min_bits=1)


def test_empty_words_raise():
    with pytest.raises(ValueError):
        unpack_data(np.zeros((0, 16), dtype=np.uint8))


def test_latency_range_picks_period_alias():
    sent = prbs7(800)
    received = received_after(sent, 37)
    result = compare_bits(received, sent, compare=(300, 600), min_bits=254, latencies=(100, 200))
    assert (result.errors, result.latency) == (0, 37 + 127)
