# ==============================================================================
# clocks.py  word and divided-clock timing at the receiver's ports
# ==============================================================================
import numpy as np

from hakro.ring_table import RingTableError, rising_crossings


class ClockError(Exception):
    pass


def _edges(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise ClockError(f"no {name}")
    if not np.all(np.isfinite(values)):
        raise ClockError(f"{name} holds a non-finite time")
    return np.sort(values)


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------
def crossings(time_s, value, level=0.0, sign=1):
    """Times at which value rises (sign 1) or falls (sign -1) through level."""
    try:
        return rising_crossings(time_s, sign * np.asarray(value, dtype=float), sign * level)
    except RingTableError as error:
        raise ClockError(str(error)) from None


def transitions(time_s, value, low, high):
    """Each full swing from low to high or back, in seconds, rises first.

    A swing counts from its last crossing of the level it leaves to its first
    crossing of the level it reaches, as Liberty takes a slew.
    """
    time_s = np.asarray(time_s, dtype=float)
    value = np.asarray(value, dtype=float)
    if not low < high:
        raise ClockError(f"the low level {low} is not below the high level {high}")
    found = {}
    for name, leave, reach in (("rise", crossings(time_s, value, low), crossings(time_s, value, high)),
                               ("fall", crossings(time_s, value, high, -1), crossings(time_s, value, low, -1))):
        spans = []
        for end in reach:
            before = leave[leave <= end]
            if before.size:
                spans.append(end - before[-1])
        found[name] = np.array(spans)
    if found["rise"].size == 0 or found["fall"].size == 0:
        raise ClockError("the clock makes no full rise and fall between the two levels")
    return found["rise"], found["fall"]


# ------------------------------------------------------------------------------
# Word against ck156
# ------------------------------------------------------------------------------
def fall_offsets(changes_s, falls_s):
    """Each change less the ck156 fall nearest to it: negative before the fall."""
    changes_s = _edges(changes_s, "q changes")
    falls_s = _edges(falls_s, "ck156 falls")
    after = np.clip(np.searchsorted(falls_s, changes_s), 0, falls_s.size - 1)
    before = np.clip(after - 1, 0, falls_s.size - 1)
    to_after = changes_s - falls_s[after]
    to_before = changes_s - falls_s[before]
    return np.where(np.abs(to_after) < np.abs(to_before), to_after, to_before)


def word_margins(changes_s, rises_s):
    """Least time from a change to the next ck156 rise, and from a rise to the next change.

    Only changes with a rise on each side count, so both margins come from
    whole ck156 cycles.
    """
    changes_s = _edges(changes_s, "q changes")
    rises_s = _edges(rises_s, "ck156 rises")
    index = np.searchsorted(rises_s, changes_s, side="right")
    inside = (index > 0) & (index < rises_s.size)
    if not np.any(inside):
        raise ClockError("no q change lies between two ck156 rises")
    setup = rises_s[index[inside]] - changes_s[inside]
    hold = changes_s[inside] - rises_s[index[inside] - 1]
    return float(np.min(setup)), float(np.min(hold))


def missed_words(changes_s, rises_s, span_s):
    """ck156 cycles inside span_s, rise to rise, in which no q changed.

    Under PRBS7 two words in a row never carry the same eight data bits,
    so a cycle with no change is a word that was not loaded.
    """
    rises_s = _edges(rises_s, "ck156 rises")
    changes_s = np.sort(np.asarray(changes_s, dtype=float))
    low, high = span_s
    starts = rises_s[:-1]
    ends = rises_s[1:]
    whole = (starts >= low) & (ends <= high)
    if not np.any(whole):
        raise ClockError("no whole ck156 cycle lies inside the span")
    counts = np.searchsorted(changes_s, ends[whole], side="left") - \
        np.searchsorted(changes_s, starts[whole], side="right")
    return int(np.count_nonzero(counts == 0)), int(np.count_nonzero(whole))

