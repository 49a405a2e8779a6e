# ==============================================================================
# bits.py  deserialiser words and bit error count
# ==============================================================================
from dataclasses import dataclass

import numpy as np

from hakro.ring_table import rising_crossings

WORD_BITS = 16
DATA_BITS = 8


@dataclass(frozen=True)
class Comparison:
    errors: int
    bits_compared: int
    latency: int             # received bit i carries sent bit i - latency


# ------------------------------------------------------------------------------
# Sampling
# ------------------------------------------------------------------------------
def sample_words(time_s, ck156_v, q_v, threshold_v, offset_s):
    """Sample q0..q15 at offset_s after each rising ck156.

    q_v holds the sixteen waveforms in the order q0..q15. Returns the sample
    times (s) and the words as an array of 0 and 1, one row a word, column j
    holding qj. Edges whose sample falls after the last point are dropped.
    """
    time_s = np.asarray(time_s, dtype=float)
    ck156_v = np.asarray(ck156_v, dtype=float)
    q_v = np.asarray(q_v, dtype=float)
    if time_s.ndim != 1 or time_s.size < 2 or ck156_v.shape != time_s.shape:
        raise ValueError("time and ck156 must be equal 1-D arrays of two or more points")
    if q_v.shape != (WORD_BITS, time_s.size):
        raise ValueError(f"need {WORD_BITS} q waveforms of {time_s.size} points, got shape {q_v.shape}")
    if not (np.all(np.isfinite(ck156_v)) and np.all(np.isfinite(q_v))):
        raise ValueError("ck156 or q holds NaN or infinity")
    if np.any(np.diff(time_s) < 0):
        raise ValueError("time must not decrease")

    instants = rising_crossings(time_s, ck156_v, threshold_v) + offset_s
    instants = instants[(instants >= time_s[0]) & (instants <= time_s[-1])]
    if instants.size == 0:
        raise ValueError("ck156 has no rising edge with a sample inside the waveform")
    levels = np.array([np.interp(instants, time_s, wave) for wave in q_v])
    return instants, (levels.T > threshold_v).astype(np.uint8)


def unpack_data(words):
    """Data bits in time order: q0..q7 of each word, words in time order."""
    words = np.asarray(words)
    if words.ndim != 2 or words.shape[1] != WORD_BITS or words.shape[0] == 0:
        raise ValueError(f"words must be a non-empty array of {WORD_BITS}-bit rows")
    return words[:, :DATA_BITS].reshape(-1).astype(np.uint8)


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------
def count_errors(received, sent, latency, start, stop):
    """Errors and bits compared over received bits start..stop-1 at one latency."""
    received = np.asarray(received, dtype=np.uint8)
    sent = np.asarray(sent, dtype=np.uint8)
    index = np.arange(max(start, 0), min(stop, received.size))
    index = index[(index - latency >= 0) & (index - latency < sent.size)]
    errors = np.count_nonzero(received[index] != sent[index - latency])
    return int(errors), int(index.size)


def compare_bits(received, sent, compare, min_bits, trial=None, latencies=None):
    """Align received bits with sent bits, then count errors in a window.

    compare and trial are (start, stop) ranges of received bit indices. The
    latency is the one with the fewest errors over trial (default compare)
    among those in latencies (lowest, highest) that map the whole trial range
    onto sent bits. Polarity is never inverted. A periodic sequence ties at
    several latencies, and the smallest non-negative one is reported.
    """
    received = np.asarray(received)
    sent = np.asarray(sent)
    if received.size == 0 or sent.size == 0:
        raise ValueError("no received or no sent bits")
    for stream in (received, sent):
        if stream.ndim != 1 or not np.all((stream == 0) | (stream == 1)):
            raise ValueError("bit streams must be 1-D sequences of 0 and 1")

    # latency search
    trial_start, trial_stop = trial if trial is not None else compare
    trial_stop = min(trial_stop, received.size)
    lowest, highest = trial_stop - sent.size, trial_start
    if latencies is not None:
        lowest, highest = max(lowest, latencies[0]), min(highest, latencies[1])
    if trial_start < 0 or trial_stop <= trial_start or lowest > highest:
        raise ValueError(f"trial range {trial_start}..{trial_stop} cannot be aligned "
                         f"with {sent.size} sent bits")
    ranked = sorted((count_errors(received, sent, latency, trial_start, trial_stop)[0],
                     latency < 0, abs(latency), latency)
                    for latency in range(lowest, highest + 1))
    latency = ranked[0][3]

    # compare window
    errors, compared = count_errors(received, sent, latency, *compare)
    if compared < min_bits:
        raise ValueError(f"only {compared} bits available to compare, {min_bits} required")
    return Comparison(errors=errors, bits_compared=compared, latency=latency)
