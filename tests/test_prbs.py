# ==============================================================================
# test_prbs.py  PRBS generators against known sequences
# ==============================================================================
import numpy as np
import pytest

from hakro import prbs


def as_text(bits):
    return "".join(str(int(bit)) for bit in bits)


def cyclic_runs(bits):
    """Lengths of the runs of ones and of zeros over one period, wrapping round."""
    bits = np.asarray(bits)
    start = int(np.flatnonzero(bits != bits[-1])[0])
    rolled = np.roll(bits, -start)
    runs = {0: [], 1: []}
    length = 1
    for previous, bit in zip(rolled, rolled[1:]):
        if bit == previous:
            length += 1
        else:
            runs[int(previous)].append(length)
            length = 1
    runs[int(rolled[-1])].append(length)
    return runs


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
def test_prbs7_first_bits_from_all_ones():
    # worked by hand from b[n] = b[n-7] ^ b[n-6]
    assert as_text(prbs.bits("prbs7", 21)) == "1111111" + "000000" + "1" + "00000" + "11"


def test_prbs7_first_bits_from_seed_one():
    assert as_text(prbs.bits("prbs7", 15, seed=0x01)) == "0000001" + "00000" + "110"


def test_prbs31_first_bits_from_all_ones():
    assert as_text(prbs.bits("prbs31", 63)) == "1" * 31 + "0" * 28 + "1110"


@pytest.mark.parametrize("name", sorted(prbs.POLYNOMIALS))
def test_recurrence(name):
    order, tap = prbs.POLYNOMIALS[name]
    sequence = prbs.bits(name, 400, seed=0x5A)
    assert np.array_equal(sequence[order:], sequence[:-order] ^ sequence[order - tap:-tap])


# ------------------------------------------------------------------------------
# Period and runs
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("name, period", [("prbs7", 127), ("prbs9", 511), ("prbs15", 32767)])
def test_period(name, period):
    sequence = prbs.bits(name, 2 * period + 1)
    assert prbs.Prbs(name).period == period
    assert np.array_equal(sequence[:period], sequence[period:2 * period])
    order = prbs.POLYNOMIALS[name][0]
    windows = {tuple(sequence[index:index + order]) for index in range(period)}
    assert len(windows) == period
    assert int(sequence[:period].sum()) == (period + 1) // 2


def test_prbs7_run_lengths():
    runs = cyclic_runs(prbs.bits("prbs7", 127))
    for value, longest in ((1, 7), (0, 6)):
        counts = np.bincount(runs[value], minlength=8)
        assert list(counts[1:6]) == [16, 8, 4, 2, 1]
        assert counts[longest] == 1
        assert sum(counts) == 32


def test_aggressors_differ_from_each_other_and_the_victim():
    count = 1000
    victim = prbs.bits("prbs7", count).astype(float) * 2 - 1
    first, second = (bits.astype(float) * 2 - 1 for bits in prbs.aggressor_bits(count))
    for one, other in ((victim, first), (victim, second), (first, second)):
        assert abs(np.dot(one, other)) / count < 0.1


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("seed", [0, 128, -1])
def test_bad_seed_fails(seed):
    with pytest.raises(ValueError):
        prbs.Prbs("prbs7", seed)


def test_unknown_sequence_fails():
    with pytest.raises(ValueError):
        prbs.bits("prbs8", 10)


def test_negative_count_fails():
    with pytest.raises(ValueError):
        prbs.bits("prbs7", -1)
