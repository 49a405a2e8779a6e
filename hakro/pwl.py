# ==============================================================================
# pwl.py  PWL source text for bench data
# ==============================================================================
import math

EDGE_S = 60e-12          # 10-90% of each linear edge
RAMP_PER_EDGE = 1.25     # full 0-100% ramp over the 10-90% time


def level_points(levels, bit_s, edge_s=EDGE_S, start_s=0.0):
    """Time and level points of a waveform that holds 0 until start_s.

    Each level is held for bit_s from start_s on. Every change is a linear
    ramp of RAMP_PER_EDGE * edge_s centred on the bit boundary, so edge_s is
    the 10-90% time. The last point closes the last bit.
    """
    levels = [float(level) for level in levels]
    ramp_s = RAMP_PER_EDGE * edge_s
    if not levels:
        raise ValueError("no levels given")
    if not all(math.isfinite(level) for level in levels):
        raise ValueError("levels must be finite")
    if not (edge_s > 0 and bit_s > ramp_s):
        raise ValueError(f"bit time {bit_s:g} s must exceed the full ramp {ramp_s:g} s")
    if start_s < ramp_s / 2:
        raise ValueError(f"start {start_s:g} s leaves no room for the first half ramp")

    points = [(0.0, 0.0)]
    previous = 0.0
    for index, level in enumerate(levels):
        boundary = start_s + index * bit_s
        if level != previous:
            points.append((boundary - ramp_s / 2, previous))
            points.append((boundary + ramp_s / 2, level))
            previous = level
    points.append((start_s + len(levels) * bit_s, previous))
    return points


def nrz_points(bits, bit_s, edge_s=EDGE_S, start_s=0.0):
    """Level points for bits of 0 and 1, sent as -1 and +1 after a balanced start."""
    bits = list(bits)
    if not all(bit in (0, 1) for bit in bits):
        raise ValueError("bits must be 0 or 1")

    # int() first, because 2 * bit - 1 wraps round on an unsigned array element
    return level_points([2 * int(bit) - 1 for bit in bits], bit_s, edge_s, start_s)


def pwl_line(name, node_p, node_n, points, scale=1.0):
    """A SPICE PWL voltage source from time and level points, levels times scale."""
    times = [time for time, _ in points]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ValueError("PWL times must rise")
    pairs = [f"{time:.12g} {scale * level:.9g}" for time, level in points]
    lines = [f"{name} {node_p} {node_n} pwl("]
    for start in range(0, len(pairs), 6):
        lines.append("+ " + "  ".join(pairs[start:start + 6]))
    lines.append("+ )")
    return "\n".join(lines)
