# ==============================================================================
# ring_table.py  ring frequency against band and fine code
# ==============================================================================
import os
import re
import subprocess
import time as clock
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

BAND_BITS = 5
FINE_BITS = 7
BAND_MAX = (1 << BAND_BITS) - 1
FINE_MAX = (1 << FINE_BITS) - 1
FINE_MID = 64

COVER_LOW_HZ = 590e6
COVER_HIGH_HZ = 660e6

# fine codes whose steps are checked: the ends and the carry into the MSB
STEP_PAIRS = ((0, 1), (63, 64), (126, 127))

PHASES = (0, 45, 90, 135, 180, 225, 270, 315)
TABLE_CELLS = ("ring", "clk_buf", "rx_bias", "clk_load")
DIFFERENTIALS = ((0, 180), (45, 225), (90, 270), (135, 315))

# ring_dac: a fine unit is 1.5 base units, and the base holds 1320 units
FINE_UNIT_SHARE = 1.5 / 1320


class RingTableError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Deck timing
# ------------------------------------------------------------------------------
ENABLE_NS = 1.0
START_NS = 2.0
EDGE_NS = 0.05

# Settling before a window in ns, by the kind of code change, for law and pair
# codes (within about 50 ppm) and for the band sweep (within about 300 ppm),
# taken from per-period traces on the drawn ring at ss and 125 C, where the
# ring settles slowest. After any change the ring follows vtop, which settles
# with its 4.5 pF in about 2.0 ns a time constant at tt and 2.1 to 2.4 ns at
# ss and 125 C.
# The band bits reach their switches through the ring's own restoring
# inverters, and on the drawn ring each sel line carries 156 to 246 fF, so a
# band change starts to act only 3 to 5 ns after the code pin moves, and
# removing bit 4 still read 1000 ppm off after 12.5 ns. Switching capacitors
# on draws charge from vtop: a move that turned on bits 0 to 3 and off bit 4
# still read 410 ppm off after 14 ns, and turning on bit 4 read 1600 ppm off
# after 14 ns (tt).
# A change of one fine unit switches one current group on or off, and the
# charge of its drain node kicks vtop, so the ring reads about 2000 ppm fast
# 3 ns later. A change of many units also kicks the DAC's shared gate and
# read 400 ppm off after 14 ns.
SETTLE_NS = {
    #                law    sweep
    "start":        (19.0,  14.0),
    "fine_unit":    (13.0,  10.0),
    "fine":         (18.5,  14.5),
    "band_off":     (15.0,  12.0),
    "band_off_3":   (16.5,  13.0),
    "band_off_4":   (19.0,  15.5),
    "band_low_on":  (15.0,  12.0),
    "band_on":      (21.0,  16.0),
    "band_top_on":  (24.0,  19.0),
}
BOTH_EXTRA_NS = 2.0

# A window holds 1.25 periods. The eight crossing series of the four
# differential phases are an eighth of a period apart, so at least one spans a
# whole period in it, with room for the quadrature error.
WINDOW_PERIODS = 1.25
# Without a measured prior the period is bounded by the slowest corner (ss,
# 125 C), where fine 0 ran 1.41 ns at band 0 and 2.37 ns at band 31 on the
# drawn ring. The bound is 5% above that.
SLOW_PERIOD_NS = (1.48, 2.49)

# Largest time step in ps. ngspice runs the ring slow by an amount set by the
# largest step. At 15 ps that is about 450 ppm at 616 MHz, and from band to
# band it follows the square of the frequency within about 20 ppm. At 25 ps it
# is about 800 ppm with 150 ppm of scatter from code to code, and 40 ps takes
# as many time points as 25 ps.
LAW_STEP_PS = 15
SWEEP_STEP_PS = 25
LAW_STEP_LOW = 450e-6
LAW_STEP_LOW_HZ = 616e6

# A window that must be exact is paced. A sine on an isolated capacitor, gated
# on for that window alone, holds ngspice's steps near 4.5 ps (30 GHz) or
# 7 ps (20 GHz) there, at a fraction of the time points of a whole run at such
# a step. Its nodes touch no net of the ring. The largest step it leaves moves
# with the corner (6.0 and 10.0 ps at ss and 125 C and at ff and 125 C), and a
# paced window that took more than its limit fails the run.
EXACT_PACE = (30e9, 7.0)
PAIR_PACE = (20e9, 12.0)
PACE_LEAD_NS = 0.3


# ------------------------------------------------------------------------------
# Crossings and periods
# ------------------------------------------------------------------------------
def rising_crossings(time, value, level=0.0):
    """Times at which value rises through level, interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise RingTableError("waveform needs matching time and value vectors")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise RingTableError("waveform holds a non-finite sample")
    below = value[:-1] < 0.0
    above = value[1:] >= 0.0
    index = np.nonzero(below & above)[0]
    fraction = -value[index] / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def period_from_crossings(crossings, least=3):
    crossings = np.asarray(crossings, dtype=float)
    if crossings.size < max(least, 2):
        raise RingTableError(f"{crossings.size} crossings, at least {max(least, 2)} needed")
    if np.any(np.diff(crossings) <= 0.0):
        raise RingTableError("crossing times are not increasing")

    # least-squares slope of crossing time against cycle count
    count = np.arange(crossings.size, dtype=float)
    slope, _ = np.polyfit(count, crossings, 1)
    return float(slope)


def window_frequencies(time, value, opens, window, least=3):
    """Frequency in each window of the given length opening at the given times."""
    crossings = rising_crossings(time, value)
    if len(opens) and time[-1] < opens[-1] + window:
        raise RingTableError("waveform ends before the last window")
    frequencies = []
    for low in opens:
        inside = crossings[(crossings >= low) & (crossings <= low + window)]
        frequencies.append(1.0 / period_from_crossings(inside, least))
    return frequencies


# the periods of one window may differ by this much from series to series
SERIES_SPREAD = 2e-3


def phase_frequency(time, waves, start, length):
    """Frequency in one window from the rising and falling zero crossings of
    every differential wave.

    Each wave and direction whose crossings span a period or more gives a
    period, and the periods are averaged by the number of cycles they span.
    """
    periods, weights = [], []
    for wave in waves:
        for sign in (1.0, -1.0):
            crossings = rising_crossings(time, sign * np.asarray(wave, dtype=float))
            inside = crossings[(crossings >= start) & (crossings <= start + length)]
            if inside.size >= 2:
                periods.append(period_from_crossings(inside, 2))
                weights.append(inside.size - 1)
    if not periods:
        raise RingTableError(f"no whole period in the window at {start * 1e9:.2f} ns")
    periods = np.array(periods)
    if np.max(periods) > (1.0 + SERIES_SPREAD) * np.min(periods):
        raise RingTableError(f"phases disagree on the period in the window at {start * 1e9:.2f} ns")
    return 1.0 / float(np.average(periods, weights=weights))


# ------------------------------------------------------------------------------
# Cover, span and steps
# ------------------------------------------------------------------------------
def band_ranges(table):
    """Frequency range of each band from {(band, fine): hz}."""
    ranges = {}
    for (band, fine), hz in table.items():
        low, high = ranges.get(band, (np.inf, -np.inf))
        ranges[band] = (min(low, hz), max(high, hz))
    return ranges


def table_ranges(table):
    """Frequency range of each band of a 32 x 128 table."""
    table = checked_table(table)
    return {band: (float(table[band].min()), float(table[band].max())) for band in range(BAND_MAX + 1)}


def cover_pct(ranges, low=COVER_LOW_HZ, high=COVER_HIGH_HZ):
    """Share of low..high that the union of band ranges reaches, in percent."""
    if high <= low:
        raise RingTableError("cover interval is empty")
    pieces = sorted((max(a, low), min(b, high)) for a, b in ranges.values() if b > low and a < high)
    covered = 0.0
    reach = low
    for start, stop in pieces:
        start = max(start, reach)
        if stop > start:
            covered += stop - start
            reach = stop
    return 100.0 * covered / (high - low)


def reaching_bands(ranges, low=COVER_LOW_HZ, high=COVER_HIGH_HZ):
    return sorted(band for band, (a, b) in ranges.items() if b >= low and a <= high)


def largest_step(table, bands, pairs=STEP_PAIRS):
    """Largest |f(b, j) - f(b, i)| over the given bands and code pairs, in Hz."""
    worst = None
    for band in bands:
        for first, second in pairs:
            try:
                step = abs(table[(band, second)] - table[(band, first)])
            except KeyError as missing:
                raise RingTableError(f"no frequency for band {band} code {missing}") from None
            if worst is None or step > worst:
                worst = step
    if worst is None:
        raise RingTableError("no band reaches the cover interval")
    return worst


def band_step(table, bands):
    """Worst neighbouring pair of the bands as (band step, fine range, ratio), in Hz.

    table maps (band, fine) to Hz, as a dict or a 32 x 128 array. The step of
    bands b and b + 1 is the larger of their differences at fine 0 and at
    fine 127, and it is taken against the smaller fine range of the two
    (fine 0 to fine 127). The pair with the largest ratio is returned.
    """
    bands = sorted(bands)
    if not bands:
        raise RingTableError("no band reaches the cover interval")
    pairs = [(band, band + 1) for band in bands if band + 1 in bands]
    if not pairs:
        raise RingTableError(f"bands {bands} hold no neighbouring pair")

    def hz(band, fine):
        try:
            value = float(table[band, fine])
        except (KeyError, IndexError):
            raise RingTableError(f"no frequency for band {band} fine {fine}") from None
        if not np.isfinite(value) or value <= 0.0:
            raise RingTableError(f"band {band} fine {fine} holds {value} Hz")
        return value

    worst = None
    for first, second in pairs:
        step = max(abs(hz(first, fine) - hz(second, fine)) for fine in (0, FINE_MAX))
        span = min(abs(hz(band, FINE_MAX) - hz(band, 0)) for band in (first, second))
        if span <= 0.0:
            raise RingTableError(f"band {first} or {second} has no fine range")
        if worst is None or step / span > worst[2]:
            worst = (float(step), float(span), float(step / span))
    return worst


def checked_table(table):
    table = np.asarray(table, dtype=float)
    if table.shape != (BAND_MAX + 1, FINE_MAX + 1):
        raise RingTableError(f"table of shape {table.shape}, {(BAND_MAX + 1, FINE_MAX + 1)} expected")
    if not np.all(np.isfinite(table)) or np.any(table <= 0.0):
        raise RingTableError("table holds a non-finite or non-positive frequency")
    return table


def table_errors(table, measured):
    """Difference of a table from measured {(band, fine): Hz}, in the table's
    own mean fine step of each band."""
    table = checked_table(table)
    if not measured:
        raise RingTableError("no measured code to compare")
    errors = {}
    for (band, fine), hz in measured.items():
        if not np.isfinite(hz) or hz <= 0.0:
            raise RingTableError(f"band {band} fine {fine} was measured at {hz} Hz")
        step = (table[band, FINE_MAX] - table[band, 0]) / FINE_MAX
        if step <= 0.0:
            raise RingTableError(f"band {band} of the table does not rise with the fine code")
        errors[(band, fine)] = float((table[band, fine] - hz) / step)
    return errors


def nearest_code(table, target_hz):
    """(band, fine) nearest the target in the band whose range holds it nearest its middle.

    A target beyond every band gives the nearest code of the nearest band.
    """
    table = checked_table(table)
    low, high = table.min(axis=1), table.max(axis=1)
    inside = np.nonzero((low <= target_hz) & (target_hz <= high))[0]
    if inside.size:
        band = int(min(inside, key=lambda b: abs(target_hz - 0.5 * (low[b] + high[b]))))
    else:
        band = int(np.argmin(np.minimum(abs(low - target_hz), abs(high - target_hz))))
    return band, int(np.argmin(abs(table[band] - target_hz)))


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
def code_bits(value, width):
    if not 0 <= value < (1 << width):
        raise RingTableError(f"code {value} does not fit {width} bits")
    return [(value >> bit) & 1 for bit in range(width - 1, -1, -1)]


def pwl_levels(levels, starts, vdd):
    """PWL text stepping through 0/1 levels at the window starts with real edges."""
    points = [(0.0, levels[0] * vdd)]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            edge = starts[index] * 1e-9
            points.append((edge, levels[index - 1] * vdd))
            points.append((edge + EDGE_NS * 1e-9, levels[index] * vdd))
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in points)


def schedule(settles, windows):
    """Code change times and window openings, in ns."""
    if len(settles) != len(windows):
        raise RingTableError("every code needs a settle and a window")
    starts, opens = [], []
    time = START_NS
    for settle, window in zip(settles, windows):
        starts.append(time)
        opens.append(time + settle)
        time += settle + window
    return starts, opens


def settle_kind(last, code):
    """Names of the changes from one code to the next that set its settling."""
    (last_band, last_fine), (band, fine) = last, code
    kinds = []
    if fine != last_fine:
        single = abs(fine - last_fine) == 1 and bin(fine ^ last_fine).count("1") == 1
        kinds.append("fine_unit" if single else "fine")
    on, off = band & ~last_band, last_band & ~band
    if off:
        kinds.append("band_off_4" if off & 16 else "band_off_3" if off & 8 else "band_off")
    if on & 16:
        kinds.append("band_top_on")
    elif on:
        kinds.append("band_low_on" if bin(on).count("1") == 1 and on < 8 else "band_on")
    return kinds


def settle_ns(last, code, sweep=False):
    """Settling before the window of code after last (None for the first code)."""
    column = 1 if sweep else 0
    if last is None:
        return SETTLE_NS["start"][column]
    kinds = settle_kind(last, code)
    if not kinds:
        return PACE_LEAD_NS
    both = last[0] != code[0] and last[1] != code[1]
    return max(SETTLE_NS[kind][column] for kind in kinds) + (BOTH_EXTRA_NS if both else 0.0)


def slow_period_s(band, fine):
    """Bound on the period of a code, from the slowest corner."""
    low, high = SLOW_PERIOD_NS
    return (low + (high - low) * band / BAND_MAX) * 1e-9 * (1.0 + FINE_UNIT_SHARE * fine) ** -0.5


def deck_text(codes, includes, wave_path, vdd, settles, windows, step_ps, paces=None):
    """Deck that holds each code for its settle and window, and the window openings in ns.

    paces gives each window's (Hz, largest step) or None. A paced window's
    gate opens with the settle before it when that is the lead alone.
    """
    paces = paces or [None] * len(codes)
    starts, opens = schedule(settles, windows)
    stop = opens[-1] + windows[-1] + 0.2
    pins = [f"band{bit}" for bit in range(BAND_BITS - 1, -1, -1)]
    pins += [f"fine{bit}" for bit in range(FINE_BITS - 1, -1, -1)]
    columns = [code_bits(band, BAND_BITS) + code_bits(fine, FINE_BITS) for band, fine in codes]

    lines = ["* ring frequency table"]
    lines += [f".include {path}" for path in includes]
    lines += [
        "",
        f"vsup vdd 0 {vdd}",
        f"vbref bref 0 {vdd}",
        "iref bref iref 50u",
        "xbias iref nbias pbias vgn vgp vdd 0 rx_bias",
        f"ven en_src 0 pwl(0 0 {ENABLE_NS}n 0 {ENABLE_NS + EDGE_NS}n {vdd})",
        "ren en_src en 1k",
    ]
    for index, pin in enumerate(pins):
        levels = [column[index] for column in columns]
        lines.append(f"v{pin} {pin}_src 0 pwl({pwl_levels(levels, starts, vdd)})")
        lines.append(f"r{pin} {pin}_src {pin} 1k")
    # a source straight on these gates stalls the time step at 125 C
    for pin in ("pup", "pdn", "kp1", "kp0"):
        lines.append(f"r{pin} {pin} 0 1k")
    nodes = " ".join(f"p{phase}" for phase in PHASES)
    lines.append(
        "xring en band4 band3 band2 band1 band0 fine6 fine5 fine4 fine3 fine2 fine1 fine0"
        f" pup pdn kp1 kp0 nbias {nodes} vdd 0 ring"
    )
    for phase in PHASES:
        lines.append(f"xbuf{phase} p{phase} ck{phase} vdd 0 clk_buf")
        lines.append(f"xload{phase} ck{phase} vdd 0 clk_load")

    # pacing, one gated sine a pace frequency
    frequencies = sorted({pace[0] for pace in paces if pace})
    for number, hz in enumerate(frequencies):
        gate = [(0.0, 0)]
        for index, pace in enumerate(paces):
            if pace and pace[0] == hz:
                begin = starts[index] if settles[index] <= PACE_LEAD_NS else opens[index] - PACE_LEAD_NS
                gate += [(begin, 0), (begin + 0.01, 1), (opens[index] + windows[index], 1),
                         (opens[index] + windows[index] + 0.01, 0)]
        text = " ".join(f"{t:.6g}n {v}" for t, v in gate)
        lines += [f"vgate{number} gate{number} 0 pwl({text})",
                  f"bpace{number} pace{number} 0 v=v(gate{number})*sin({2 * np.pi * hz:.9g}*time)",
                  f"cpace{number} pace{number} 0 1p"]

    saved = " ".join(f"v(p{phase})" for phase in PHASES)
    waves = " ".join(f"d{first}" for first, _ in DIFFERENTIALS)
    lines += [
        "",
        ".control",
        "set num_threads=1",
        f"save {saved}",
        f"tran 5p {stop:.6g}n 0 {step_ps}p",
    ]
    lines += [f"let d{first} = v(p{first}) - v(p{second})" for first, second in DIFFERENTIALS]
    lines += [
        "set wr_singlescale",
        f"wrdata {wave_path} {waves}",
        "rusage tranpoints",
        "rusage traniter",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines), opens


def read_columns(path, columns):
    """Numbers written by wrdata with a single time scale, one row a time point."""
    path = Path(path)
    if not path.is_file():
        raise RingTableError(f"no waveform at {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise RingTableError(f"unreadable waveform {path}: {error}") from None
    if data.shape[1] != columns or data.shape[0] < 2:
        raise RingTableError(f"waveform {path} has shape {data.shape}, {columns} columns expected")
    if not np.all(np.isfinite(data)):
        raise RingTableError(f"waveform {path} holds a non-finite sample")
    return data


def read_wave(path):
    data = read_columns(path, 2)
    return data[:, 0], data[:, 1]


def largest_step_s(time, start, length):
    """Largest time step taken inside a window."""
    time = np.asarray(time, dtype=float)
    inside = (time[1:] > start) & (time[:-1] < start + length)
    if not np.any(inside):
        raise RingTableError(f"no time point in the window at {start * 1e9:.2f} ns")
    return float(np.max(np.diff(time)[inside]))


def transient_counts(text):
    """(time points, Newton iterations) that ngspice's rusage printed."""
    counts = []
    for label in ("Transient timepoints", "Transient iterations"):
        found = re.findall(rf"^\s*{label}\s*=\s*(\d+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise RingTableError(f"the log holds {len(found)} lines of {label.lower()}, one expected")
        counts.append(int(found[0]))
    return tuple(counts)


# ------------------------------------------------------------------------------
# Closed netlist
# ------------------------------------------------------------------------------
def kit_file(path):
    kit = os.environ.get("PDK_ROOT", "/opt/pdk")
    return str(Path(path)).startswith(str(Path(kit)) + os.sep)


def logical_lines(path, stack=()):
    """Lines of a SPICE file with continuations joined, comments dropped and
    the project's own includes expanded. Includes of the kit stay as lines."""
    path = Path(path)
    if not path.is_file():
        raise RingTableError(f"missing input {path}")
    if path.resolve() in stack:
        raise RingTableError(f"{path} includes itself")
    lines = []
    for raw in path.read_text(errors="replace").splitlines():
        text = raw.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise RingTableError(f"{path} opens with a continuation line")
            lines[-1] += " " + text[1:].strip()
            continue
        lines.append(text)

    expanded = []
    for line in lines:
        words = line.split(None, 1)
        if words[0].lower() in (".include", ".inc") and len(words) == 2:
            target = Path(words[1].strip().strip("'\""))
            if not target.is_absolute():
                target = path.parent / target
            if not kit_file(target):
                expanded += logical_lines(target, stack + (path.resolve(),))
                continue
        expanded.append(line)
    return expanded


def closed_netlist(paths, roots=TABLE_CELLS):
    """Text of the given files cut down to the top-level lines and the
    subcircuits that the roots reach, each defined once."""
    top, bodies = [], {}
    name, body = None, []
    for path in paths:
        for line in logical_lines(path):
            word = line.split()[0].lower()
            if word == ".subckt":
                if name is not None:
                    raise RingTableError(f"nested .subckt in {path}")
                name, body = line.split()[1].lower(), [line]
            elif word == ".ends":
                if name is None:
                    raise RingTableError(f".ends without .subckt in {path}")
                body.append(".ends")
                text = "\n".join(" ".join(part.split()) for part in body)
                if name not in bodies:
                    bodies[name] = text
                elif bodies[name] != text:
                    raise RingTableError(f"two different definitions of {name}")
                name = None
            elif name is not None:
                body.append(line)
            else:
                top.append(" ".join(line.split()))
        if name is not None:
            raise RingTableError(f".subckt {name} has no .ends in {path}")

    wanted, queue = set(), [root.lower() for root in roots]
    while queue:
        cell = queue.pop()
        if cell in wanted:
            continue
        if cell not in bodies:
            raise RingTableError(f"no subcircuit {cell}")
        wanted.add(cell)
        for line in bodies[cell].splitlines()[1:-1]:
            if line[0].lower() == "x":
                called = [word for word in line.split()[1:] if "=" not in word][-1].lower()
                if called in bodies:
                    queue.append(called)
    return "\n".join(["* ring table netlist"] + top + [bodies[cell] for cell in sorted(wanted)]) + "\n"

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
ROOT = Path(__file__).resolve().parent.parent
POLL_S = 1.0


def load_path():
    return str(ROOT / "cells" / "clk_load.sp")


@dataclass
class Cost:
    """ngspice effort behind a set of frequencies."""
    runs: int = 0
    points: int = 0
    iterations: int = 0
    cpu_s: float = 0.0

    def add(self, other):
        self.runs += other.runs
        self.points += other.points
        self.iterations += other.iterations
        self.cpu_s += other.cpu_s
        return self


@dataclass
class Sequence:
    """Codes held one after another in one transient, each with its window."""
    name: str
    codes: list
    settles: list
    windows: list
    step_ps: int
    paces: list = None

    def __post_init__(self):
        self.codes = [(int(band), int(fine)) for band, fine in self.codes]
        if not self.codes:
            raise RingTableError("empty code sequence")
        for band, fine in self.codes:
            code_bits(band, BAND_BITS)
            code_bits(fine, FINE_BITS)
        self.paces = list(self.paces) if self.paces else [None] * len(self.codes)
        if not len(self.codes) == len(self.settles) == len(self.windows) == len(self.paces):
            raise RingTableError(f"sequence {self.name} needs a settle, window and pace a code")


def plan(name, codes, windows, step_ps, paces=None, sweep=False):
    """Sequence with the settling that each code change needs."""
    codes = [(int(band), int(fine)) for band, fine in codes]
    settles = [settle_ns(codes[index - 1] if index else None, code, sweep) for index, code in enumerate(codes)]
    return Sequence(name, codes, settles, [window * 1e9 for window in windows], step_ps, paces)


def write_cells(header, netlist, workdir):
    """The table's cells, closed, in the run folder."""
    for path in (header, netlist):
        if not Path(path).is_file():
            raise RingTableError(f"missing input {path}")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    cells = workdir / "cells.spice"
    cells.write_text(closed_netlist([header, netlist, load_path()]))
    return cells


def check_run(code, log_path):
    """Raise unless ngspice exited cleanly with no error line in its log."""
    text = Path(log_path).read_text(errors="replace")
    lines = [line.lstrip().lower() for line in text.splitlines()]
    if code != 0 or any(line.startswith("error") or "timestep too small" in line for line in lines):
        raise RingTableError(f"ngspice failed (exit {code}), see {log_path}")
    return text


def _done(process, block):
    """(exit code, CPU seconds) of a finished run, or None while it runs."""
    pid, status, usage = os.wait4(process.pid, 0 if block else os.WNOHANG)
    if pid == 0:
        return None
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


def _frequencies(sequence, wave_path, opens):
    data = read_columns(wave_path, 1 + len(DIFFERENTIALS))
    time, waves = data[:, 0], data[:, 1:].T
    if time[-1] < (opens[-1] + sequence.windows[-1]) * 1e-9:
        raise RingTableError(f"{wave_path} ends before the last window")
    found = []
    for start, length, pace in zip(opens, sequence.windows, sequence.paces):
        if pace:
            largest = largest_step_s(time, start * 1e-9, length * 1e-9)
            if largest > pace[1] * 1e-12:
                raise RingTableError(f"the paced window at {start:.2f} ns took a {largest * 1e12:.2f} ps step "
                                     f"in {wave_path}, {pace[1]} ps at most")
        found.append(phase_frequency(time, waves, start * 1e-9, length * 1e-9))
    return found


def run_sequences(sequences, cells, workdir, vdd, jobs=1):
    """Frequencies in Hz of every window of each sequence, one transient a
    sequence, at most jobs at a time, and their cost."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    cost = Cost()
    results = [None] * len(sequences)
    waiting = list(range(len(sequences)))
    running = []
    try:
        while waiting or running:
            while waiting and len(running) < max(1, jobs):
                index = waiting.pop(0)
                sequence = sequences[index]
                wave = workdir / f"{sequence.name}.txt"
                log_path = workdir / f"{sequence.name}.log"
                if wave.exists():
                    wave.unlink()
                text, opens = deck_text(sequence.codes, [cells], wave, vdd, sequence.settles,
                                        sequence.windows, sequence.step_ps, sequence.paces)
                (workdir / f"{sequence.name}.sp").write_text(text)
                log = open(log_path, "w")
                process = subprocess.Popen(["ngspice", "-b", str(workdir / f"{sequence.name}.sp")],
                                           stdout=log, stderr=subprocess.STDOUT)
                running.append((index, process, log, log_path, wave, opens))

            # block on the first run only when nothing else waits to start
            moved = False
            for entry in list(running):
                index, process, log, log_path, wave, opens = entry
                ended = _done(process, block=not waiting and entry is running[0])
                if ended is None:
                    continue
                running.remove(entry)
                log.close()
                text = check_run(ended[0], log_path)
                points, iterations = transient_counts(text)
                cost.add(Cost(1, points, iterations, ended[1]))
                results[index] = _frequencies(sequences[index], wave, opens)
                moved = True
            if running and not moved:
                clock.sleep(POLL_S)
    finally:
        for _, process, log, *_ in running:
            process.kill()
            process.wait()
            log.close()
    return results, cost


# ------------------------------------------------------------------------------
# Band capacitance from the netlist
# ------------------------------------------------------------------------------
# A switch's capacitor-side diffusion is counted at 1 fF/um2, about the kit's
# n+ and p+ area value at zero bias (0.83 to 0.85 fF/um2) with its sidewall.
JUNCTION_F_PER_UM2 = 1.0e-15

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15}


def spice_number(text):
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*",
                         str(text).strip().strip("{}'").lower())
    if found is None:
        raise RingTableError(f"unreadable number {text!r}")
    return float(found.group(1)) * SUFFIXES.get(found.group(2) or "", 1.0)


def subcircuit_bodies(path):
    """{name: (ports, lines)} of the subcircuits in a netlist file."""
    bodies, name = {}, None
    for line in logical_lines(path):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            name, ports, lines = words[1].lower(), [word.lower() for word in words[2:] if "=" not in word], []
        elif head == ".ends" and name is not None:
            bodies[name] = (ports, lines)
            name = None
        elif name is not None:
            lines.append(line)
    return bodies


def flat_elements(bodies, cell, nets=None, prefix=""):
    """(kind, nets, model, parameters, value) of every capacitor and device
    of a cell, with its subcircuits expanded and nets named from the top."""
    if cell not in bodies:
        raise RingTableError(f"no subcircuit {cell}")
    ports, lines = bodies[cell]
    nets = nets if nets is not None else {port: port for port in ports}

    def name(net):
        net = net.lower()
        return nets.get(net, prefix + net)

    elements = []
    for line in lines:
        words = line.split()
        head = words[0].lower()
        plain = [word for word in words[1:] if "=" not in word]
        parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        if head[0] == "x" and plain and plain[-1].lower() in bodies:
            called = plain[-1].lower()
            inner = bodies[called][0]
            if len(plain) - 1 != len(inner):
                raise RingTableError(f"{head} in {cell} has {len(plain) - 1} nets, {called} takes {len(inner)}")
            mapping = dict(zip(inner, (name(net) for net in plain[:-1])))
            elements += flat_elements(bodies, called, mapping, f"{prefix}{head}.")
        elif head[0] == "c" and len(plain) >= 2:
            value = plain[2] if len(plain) >= 3 else parameters.get("c")
            if value is None:
                raise RingTableError(f"capacitor {head} in {cell} has no value")
            elements.append(("c", [name(plain[0]), name(plain[1])], "", parameters, spice_number(value)))
        elif head[0] == "x" and plain:
            elements.append(("x", [name(net) for net in plain[:-1]], plain[-1].lower(), parameters, 0.0))
    return elements


class BandCapacitance:
    """Effective capacitance that each band code adds to a ring node.

    A switch on sel<i> or selb<i> joins a ring node to the upper plates of
    bit i. With the bit on, those plates move with the node. With it off they
    float, and the node still sees them through the wiring, in series with
    what holds them to ground. The capacitance that the node drives is taken
    from the extracted capacitors, the band MIM area at a fitted unit value
    (which carries the switch's own capacitance too) and the switch
    diffusions, and is averaged over the eight nodes.
    """

    def __init__(self, cells_path, cell="ring"):
        elements = flat_elements(subcircuit_bodies(cells_path), cell)
        nodes = [f"p{phase}" for phase in PHASES]
        self.tops = {}
        junction = defaultdict(float)
        for kind, nets, model, parameters, _ in elements:
            if kind != "x" or "fet" not in model or len(nets) < 4:
                continue
            # the restoring inverters share these gates but touch no ring node
            gate = re.fullmatch(r"selb?(\d)", nets[1])
            if gate is None or int(gate.group(1)) >= BAND_BITS:
                continue
            drain, source = nets[0], nets[2]
            if drain in nodes:
                node, top, side = drain, source, ("as", "ps")
            elif source in nodes:
                node, top, side = source, drain, ("ad", "pd")
            else:
                continue
            entry = (node, int(gate.group(1)))
            if self.tops.setdefault(top, entry) != entry:
                raise RingTableError(f"{top} sits behind two different switches")
            junction[top] += spice_number(parameters.get(side[0], "0")) * spice_number(parameters.get("m", "1"))
        for node in nodes:
            bits = sorted({bit for top, (owner, bit) in self.tops.items() if owner == node})
            if bits != list(range(BAND_BITS)):
                raise RingTableError(f"ring node {node} has band switches for bits {bits}")

        self.area = defaultdict(float)
        wires = []
        for kind, nets, model, parameters, value in elements:
            if kind == "x" and "cap_mim" in model:
                plates = [net for net in nets[:2] if net in self.tops]
                if plates:
                    area = spice_number(parameters.get("w", "0")) * spice_number(parameters.get("l", "0"))
                    self.area[plates[0]] += area * spice_number(parameters.get("m", "1"))
            elif kind == "c":
                wires.append((nets[0], nets[1], value))
        if any(self.area[top] <= 0.0 for top in self.tops):
            raise RingTableError("a band switch has no MIM capacitor behind it")

        # per node: its upper plates, their fixed ground load and their couplings
        self.nodes = []
        for node in nodes:
            tops = sorted(top for top, (owner, _) in self.tops.items() if owner == node)
            index = {net: number for number, net in enumerate([node] + tops)}
            couple = np.zeros((len(index), len(index)))
            ground = np.zeros(len(index))
            for first, second, value in wires:
                if first == second:
                    continue
                a, b = index.get(first), index.get(second)
                if a is not None and b is not None:
                    couple[a, b] += value
                    couple[b, a] += value
                elif a is not None:
                    ground[a] += value
                elif b is not None:
                    ground[b] += value
            ground[1:] += np.array([junction[top] * JUNCTION_F_PER_UM2 for top in tops])
            area = np.array([0.0] + [self.area[top] for top in tops])
            bits = np.array([-1] + [self.tops[top][1] for top in tops])
            self.nodes.append((couple, ground, area, bits))

    def capacitance(self, unit_f_per_um2):
        """Mean capacitance in F that the nodes drive at every band code."""
        found = np.zeros((BAND_MAX + 1, len(self.nodes)))
        for number, (couple, ground, area, bits) in enumerate(self.nodes):
            load = ground + unit_f_per_um2 * area
            # Maxwell matrix of the node and its plates
            matrix = np.diag(load + couple.sum(axis=1)) - couple
            for band in range(BAND_MAX + 1):
                moving = np.array([True] + [bool((band >> bit) & 1) for bit in bits[1:]])
                floating = ~moving
                drive = matrix[np.ix_(moving, moving)].sum()
                if np.any(floating):
                    cross = matrix[np.ix_(floating, moving)].sum(axis=1)
                    drive -= cross @ np.linalg.solve(matrix[np.ix_(floating, floating)], cross)
                found[band, number] = drive
        return found.mean(axis=1)


# ------------------------------------------------------------------------------
# Ring law
# ------------------------------------------------------------------------------
# The period follows the node capacitance over the DAC current. On the drawn
# ring the period grows faster than the capacitance, by a cubic in it, and the
# fine code's 14.4% of current moves the ring by only 7.4 to 8.2%, less in the
# fast bands. The law takes the band axis F(b) = 1 / Q(C(b)), with Q a cubic
# and C(b) the effective capacitance from the netlist, and the fine axis as a
# power of the current whose exponent falls with F cubed:
#     ln f(b, k) = ln F(b) + (a0 + a1 F(b)^3) ln(1 + u k),  u = FINE_UNIT_SHARE.
# Fitted to every band at both fine ends of the drawn ring (tt, ss at 125 C, ff
# at -40 C), the law leaves 100 to 200 ppm, where a line in C left 1%, a
# quadratic 800 to 1300 ppm and a fine exponent linear in F 500 to 700 ppm.
# The capacitance axis comes from the netlist, since seven measured codes
# cannot carry 32 bands. The unit value of the band MIM with its switch is
# fitted, because it moved from 10 to 17 fF a 2 um unit between the corners.
UNIT_RANGE = (1.5e-15, 6.0e-15)
ANCHOR_WEIGHT = 5.0


def fine_axis(fine):
    return np.log1p(FINE_UNIT_SHARE * np.asarray(fine, dtype=float))


@dataclass
class RingLaw:
    unit: float
    capacitance: np.ndarray
    shape: np.ndarray
    alpha: np.ndarray

    def log_frequency(self, band, fine, parameters=None):
        """ln of the frequency in GHz, or None where the cubic is not positive."""
        parameters = np.concatenate([self.shape, self.alpha]) if parameters is None else parameters
        x = self.capacitance[np.asarray(band)] / self.capacitance.mean()
        period = np.polyval(parameters[3::-1], x)
        if np.any(period <= 0.0):
            return None
        speed = 1.0 / period
        return np.log(speed) + (parameters[4] + parameters[5] * speed ** 3) * fine_axis(fine)

    def table(self):
        band = np.repeat(np.arange(BAND_MAX + 1), FINE_MAX + 1)
        fine = np.tile(np.arange(FINE_MAX + 1), BAND_MAX + 1)
        found = self.log_frequency(band, fine)
        if found is None:
            raise RingTableError("the law's period is not positive at every band")
        return checked_table(np.exp(found).reshape(BAND_MAX + 1, FINE_MAX + 1) * 1e9)


def least_squares(residuals, start, iterations=80):
    """Levenberg-Marquardt on a residual function, from start."""
    point = np.array(start, dtype=float)
    current = residuals(point)
    cost = current @ current
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((current.size, point.size))
        for index in range(point.size):
            step = 1e-7 * max(1.0, abs(point[index]))
            moved = point.copy()
            moved[index] += step
            jacobian[:, index] = (residuals(moved) - current) / step
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ current
        while True:
            change = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -gradient)
            trial = residuals(point + change)
            if trial @ trial < cost:
                point, current, cost = point + change, trial, trial @ trial
                damping = max(damping / 3.0, 1e-9)
                break
            damping *= 4.0
            if damping > 1e9:
                return point, cost
        if np.max(np.abs(change)) < 1e-12:
            break
    return point, cost


def fit_law(bands, codes, hz, weights=None):
    """Ring law through measured (band, fine) codes, bands a BandCapacitance."""
    codes = [(int(band), int(fine)) for band, fine in codes]
    hz = np.asarray(hz, dtype=float)
    weights = np.ones(len(codes)) if weights is None else np.asarray(weights, dtype=float)
    if len(codes) != hz.size or hz.size != weights.size:
        raise RingTableError("every code needs one frequency and one weight")
    if not np.all(np.isfinite(hz)) or np.any(hz <= 0.0):
        raise RingTableError("the law's codes hold a non-finite or non-positive frequency")
    if len({band for band, _ in codes}) < 4 or len(codes) < 7:
        raise RingTableError(f"the law needs seven codes on four bands, got {codes}")
    if len({band for band, fine in codes if fine == 0} & {band for band, fine in codes if fine == FINE_MAX}) < 2:
        raise RingTableError("the law needs both fine ends at two bands")
    band = np.array([code[0] for code in codes])
    fine = np.array([code[1] for code in codes])
    target = np.log(hz / 1e9)

    def solve(unit):
        capacitance = bands.capacitance(unit)
        law = RingLaw(unit, capacitance, np.zeros(4), np.zeros(2))
        x = capacitance[band] / capacitance.mean()
        period = np.exp(-target) * (1.0 + FINE_UNIT_SHARE * fine) ** 0.55
        start = np.concatenate([np.polyfit(x, period, 3)[::-1], [0.55, 0.0]])

        def residuals(parameters):
            found = law.log_frequency(band, fine, parameters)
            return np.full(band.size, 1e3) if found is None else (found - target) * weights

        parameters, cost = least_squares(residuals, start)
        law.shape, law.alpha = parameters[:4], parameters[4:]
        return cost, law

    # unit value: a coarse scan, then golden sections around the best point
    units = np.geomspace(*UNIT_RANGE, 19)
    costs = [solve(unit)[0] for unit in units]
    best = int(np.argmin(costs))
    low, high = units[max(best - 1, 0)], units[min(best + 1, units.size - 1)]
    ratio = (np.sqrt(5.0) - 1.0) / 2.0
    for _ in range(14):
        first, second = high - ratio * (high - low), low + ratio * (high - low)
        if solve(first)[0] < solve(second)[0]:
            high = second
        else:
            low = first
    cost, law = solve(0.5 * (low + high))
    if solve(units[best])[0] < cost:
        cost, law = solve(units[best])
    law.table()
    return law


# ------------------------------------------------------------------------------
# Model table
# ------------------------------------------------------------------------------
# Codes of the law's own run in the order taken. Every band move switches
# capacitors off only, which settles soonest, and the fine code jumps twice.
# Fine 127 at bands 31, 28 and 20 and fine 0 at bands 4 and 0 spread the band
# axis, and bands 20 and 0 carry the fine axis at two speeds. Fitted to the
# full tables of the three corners with the anchor, this set left at most 0.62
# fine steps, and 0.73 with 50 ppm of noise on its codes. Sets with more codes
# but less spread left 0.7 to 1.3.
LAW_CODES = ((31, FINE_MAX), (28, FINE_MAX), (20, FINE_MAX), (20, 0), (4, 0), (0, 0), (0, FINE_MAX))


@dataclass
class LawTable:
    table: np.ndarray
    law: RingLaw
    measured: dict
    anchor: tuple
    anchor_hz: float
    step_ratio: float
    cost: Cost = field(default_factory=Cost)

    def lines(self):
        """Comment lines that name each code as measured and each band as the law's."""
        found = []
        for (band, fine), (read, used) in sorted(self.measured.items()):
            found.append(f"# band {band:2d} fine {fine:3d}  {used / 1e6:9.3f} MHz  measured at {LAW_STEP_PS} ps, "
                         f"{read / 1e6:9.3f} as read")
        band, fine = self.anchor
        found.append(f"# band {band:2d} fine {fine:3d}  {self.anchor_hz / 1e6:9.3f} MHz  measured, paced window, "
                     f"anchor")
        for band in range(BAND_MAX + 1):
            found.append(f"# band {band:2d}  {self.table[band, 0] / 1e6:9.3f} to "
                         f"{self.table[band, FINE_MAX] / 1e6:9.3f} MHz  law")
        return found


def model_table(header, netlist, workdir, vdd, target_hz, jobs=1):
    """Ring frequency in Hz for every (band, fine) code at pup = pdn = 0, from
    seven measured codes and the ring law, exact at an anchor near the target.

    The netlist must hold ring, clk_buf and rx_bias. The law's codes are read
    with a 15 ps step. The anchor, the code nearest the target in the first
    law, is read twice in its own run, with a 15 ps step and in a paced
    window. Their ratio scales the law's codes as the square of frequency, the
    law is fitted again with the anchor, and the table is scaled to be exact
    there.
    """
    workdir = Path(workdir)
    cells = write_cells(header, netlist, workdir)
    bands = BandCapacitance(cells)
    windows = [WINDOW_PERIODS * slow_period_s(*code) for code in LAW_CODES]
    law_run = plan("law", LAW_CODES, windows, LAW_STEP_PS)
    (read,), cost = run_sequences([law_run], cells, workdir, vdd, jobs)
    first = fit_law(bands, LAW_CODES, read)

    # the first law is raised by what a 15 ps step reads low, to pick the anchor
    first_table = first.table()
    anchor = nearest_code(first_table * (1.0 + LAW_STEP_LOW * (first_table / LAW_STEP_LOW_HZ) ** 2), target_hz)
    window = WINDOW_PERIODS / target_hz
    anchor_run = plan("anchor", [anchor, anchor], [window, window], LAW_STEP_PS, [None, EXACT_PACE])
    (pair,), more = run_sequences([anchor_run], cells, workdir, vdd, jobs)
    cost.add(more)
    coarse, exact = pair
    ratio = exact / coarse
    if not 0.995 < ratio < 1.005:
        raise RingTableError(f"the anchor's paced and {LAW_STEP_PS} ps windows differ by {ratio - 1:+.2%}")

    def corrected(hz):
        return hz * (1.0 + (ratio - 1.0) * (hz / coarse) ** 2)

    used = [corrected(hz) for hz in read]
    law = fit_law(bands, list(LAW_CODES) + [anchor], used + [exact],
                  [1.0] * len(LAW_CODES) + [ANCHOR_WEIGHT])
    table = law.table()
    table = table * (exact / table[anchor])
    measured = {code: (hz, fixed) for code, hz, fixed in zip(LAW_CODES, read, used)}
    return LawTable(table, law, measured, anchor, exact, ratio, cost)


# ------------------------------------------------------------------------------
# Band sweep
# ------------------------------------------------------------------------------
# A first run reads the band ends 31 and 16 at fine 0 and 0 at fine 127 (the
# band moves switch capacitors off only), and a quadratic in the netlist's
# capacitance with a fixed fine exponent places every band within 0.4 to 0.6%
# on the three corners' full tables. Every band whose placed range meets
# 590 to 660 MHz widened by the margin is then read at both fine ends in one
# run, the fine-127 ends first, so that the run ends that half at the fastest
# band and takes its fine steps there in paced windows.
LOCATOR_CODES = ((BAND_MAX, 0), (16, 0), (0, FINE_MAX))
LOCATOR_UNIT = 3.25e-15
LOCATOR_ALPHA = 0.56
COVER_MARGIN = 0.008


def locate(bands, codes, hz):
    """Frequencies of every band at fine 0 and 127 from the locator's codes, 32 x 2 in Hz."""
    capacitance = bands.capacitance(LOCATOR_UNIT)
    band = np.array([code[0] for code in codes])
    fine = np.array([code[1] for code in codes])
    if len(set(band)) != 3:
        raise RingTableError("the locator needs three bands")
    period = (1.0 + FINE_UNIT_SHARE * fine) ** LOCATOR_ALPHA / np.asarray(hz, dtype=float)
    shape = np.polyfit(capacitance[band], period, 2)
    ends = np.array([(1.0 + FINE_UNIT_SHARE * np.array([0, FINE_MAX])) ** LOCATOR_ALPHA / np.polyval(shape, value)
                     for value in capacitance])
    if not np.all(np.isfinite(ends)) or np.any(ends <= 0.0):
        raise RingTableError("the locator's law is not positive at every band")
    return ends


def settle_path(codes, first=None, last=None, sweep=True):
    """The codes in an order of short settling: each step takes the code that
    settles soonest after the one before, from first, or backwards from last."""
    left = [code for code in codes if code not in (first, last)]
    if last is not None:
        path = [last]
        while left:
            choice = min(left, key=lambda code: (settle_ns(code, path[-1], sweep), code))
            left.remove(choice)
            path.append(choice)
        return path[::-1]
    path = [first] if first is not None else [left.pop(0)]
    while left:
        choice = min(left, key=lambda code: (settle_ns(path[-1], code, sweep), code))
        left.remove(choice)
        path.append(choice)
    return path


@dataclass
class Sweep:
    ends: dict
    pairs: dict
    fastest: int
    predicted: np.ndarray
    locator: dict
    scale: float
    cost: Cost = field(default_factory=Cost)


def band_sweep(header, netlist, workdir, vdd, jobs=1, low=COVER_LOW_HZ, high=COVER_HIGH_HZ):
    """Fine ends of every band that reaches low to high, and the fine steps of
    the fastest one, all measured."""
    workdir = Path(workdir)
    cells = write_cells(header, netlist, workdir)
    bands = BandCapacitance(cells)

    windows = [WINDOW_PERIODS * slow_period_s(*code) for code in LOCATOR_CODES]
    locator_run = plan("locator", LOCATOR_CODES, windows, SWEEP_STEP_PS, sweep=True)
    (read,), cost = run_sequences([locator_run], cells, workdir, vdd, jobs)
    predicted = locate(bands, LOCATOR_CODES, read)

    wide = [band for band in range(BAND_MAX + 1)
            if predicted[band, 1] >= low * (1.0 - COVER_MARGIN) and predicted[band, 0] <= high * (1.0 + COVER_MARGIN)]
    inside = [band for band in wide if predicted[band, 1] >= low and predicted[band, 0] <= high]
    if not inside:
        raise RingTableError(f"the locator puts no band in {low / 1e6:g} to {high / 1e6:g} MHz")
    fastest = max(inside, key=lambda band: predicted[band, 1])

    top = settle_path([(band, FINE_MAX) for band in wide], last=(fastest, FINE_MAX))
    bottom = settle_path([(band, 0) for band in wide], first=(fastest, 0))
    steps = [(fastest, fine) for fine in (FINE_MAX - 1, FINE_MID, FINE_MID - 1, 1)]
    codes = top + [top[-1]] + steps + [bottom[0]] + bottom
    paces = [None] * len(top) + [PAIR_PACE] * (len(steps) + 2) + [None] * len(bottom)

    def period(code):
        band, fine = code
        return (1.0 + FINE_UNIT_SHARE * fine) ** -LOCATOR_ALPHA / predicted[band, 0]

    sweep_run = plan("sweep", codes, [WINDOW_PERIODS * period(code) for code in codes], SWEEP_STEP_PS,
                     paces, sweep=True)
    # pair codes settle as law codes, so that a step reads within about 50 ppm
    for index, pace in enumerate(paces):
        if pace and codes[index] != codes[index - 1]:
            sweep_run.settles[index] = settle_ns(codes[index - 1], codes[index])
    (found,), more = run_sequences([sweep_run], cells, workdir, vdd, jobs)
    cost.add(more)

    coarse, paced = {}, {}
    for code, pace, hz in zip(codes, paces, found):
        (paced if pace else coarse)[code] = hz
    # the locator must have placed every band within its margin
    worst = max(abs(predicted[band, side] / coarse[(band, (0, FINE_MAX)[side])] - 1.0)
                for band in wide for side in (0, 1))
    if worst > COVER_MARGIN:
        raise RingTableError(f"the locator missed a band end by {worst:.2%}, more than its margin of "
                             f"{COVER_MARGIN:.1%}, so a band outside the sweep may reach")
    scale = float(np.mean([paced[code] / coarse[code] for code in ((fastest, 0), (fastest, FINE_MAX))]))
    if not 0.99 < scale < 1.01:
        raise RingTableError(f"the paced and {SWEEP_STEP_PS} ps windows at band {fastest} differ by {scale - 1:+.2%}")
    ends = {band: (coarse[(band, 0)] * scale, coarse[(band, FINE_MAX)] * scale) for band in wide}
    locator = dict(zip(LOCATOR_CODES, read))
    return Sweep(ends, paced, fastest, predicted, locator, scale, cost)


def sweep_ranges(sweep):
    return {band: (min(pair), max(pair)) for band, pair in sweep.ends.items()}


def sweep_table(sweep):
    """{(band, fine): Hz} of the swept band ends."""
    table = {}
    for band, (low, high) in sweep.ends.items():
        table[(band, 0)], table[(band, FINE_MAX)] = low, high
    return table


def supply(vdd):
    return float(os.environ.get("SIGNOFF_VDD", "1.8")) if vdd is None else float(vdd)


def measure(codes, header, netlist, workdir, vdd=None, jobs=1, pace=EXACT_PACE, name="codes"):
    """Frequencies in Hz at the given codes, each settled as a law code and
    read in a paced window, split over jobs runs, with their cost."""
    codes = [(int(band), int(fine)) for band, fine in codes]
    if not codes:
        raise RingTableError("no code to measure")
    workdir = Path(workdir)
    cells = write_cells(header, netlist, workdir)
    count = max(1, min(jobs, len(codes)))
    size = -(-len(codes) // count)
    pieces = [codes[start:start + size] for start in range(0, len(codes), size)]
    runs = []
    for number, piece in enumerate(pieces):
        piece = settle_path(piece, first=piece[0], sweep=False)
        windows = [WINDOW_PERIODS * slow_period_s(*code) for code in piece]
        runs.append(plan(f"{name}_{number:02d}", piece, windows, LAW_STEP_PS, [pace] * len(piece)))
    found, cost = run_sequences(runs, cells, workdir, supply(vdd), jobs)
    values = {code: hz for run, piece in zip(runs, found) for code, hz in zip(run.codes, piece)}
    return [values[code] for code in codes], cost


# ------------------------------------------------------------------------------
# Start-up
# ------------------------------------------------------------------------------
def sign_changes(time, value):
    """Times where value changes sign in either direction."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    index = np.nonzero(np.signbit(value[:-1]) != np.signbit(value[1:]))[0]
    fraction = value[index] / (value[index] - value[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def start_time(time, difference, enable, fraction=0.8, tail=5e-9):
    """Time from enable until every half cycle of |outp - outn| passes fraction of its swing.

    The swing is the peak of the last complete half cycle, and the stage must
    still oscillate over the last tail seconds. After a supply ramp the drawn
    ring's swing still falls from about 1.7 to 1.2 V at 18 to 22 ns (tt, -40 C)
    as the DAC's shared gate settles, so the largest peak of the tail is not
    the swing that the stage holds. The start is the moment the first of the
    good half cycles reaches fraction of the swing.
    """
    time = np.asarray(time, dtype=float)
    difference = np.asarray(difference, dtype=float)
    if time.ndim != 1 or time.shape != difference.shape or time.size < 2:
        raise RingTableError("waveform needs matching time and value vectors")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(difference))):
        raise RingTableError("waveform holds a non-finite sample")
    if time[-1] - tail <= enable:
        raise RingTableError("waveform ends too soon after enable")

    late = time >= time[-1] - tail
    if sign_changes(time[late], difference[late]).size < 3:
        raise RingTableError("stage does not oscillate at the end of the run")

    # complete half cycles only, so a run that ends just after a crossing counts
    after = time >= enable
    edges = sign_changes(time[after], difference[after])
    peaks = []
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = (time >= start) & (time <= stop)
        peaks.append(np.max(np.abs(difference[inside])) if np.any(inside) else 0.0)
    level = fraction * peaks[-1]
    bad = [index for index, peak in enumerate(peaks) if peak < level]
    good = bad[-1] + 1 if bad else 0
    if good >= len(peaks):
        raise RingTableError("stage never holds its swing")

    inside = (time >= edges[good]) & (np.abs(difference) >= level)
    return float(time[np.argmax(inside)] - enable)


# ------------------------------------------------------------------------------
# Quadrature
# ------------------------------------------------------------------------------
NOMINAL_PERIOD = 1.6e-9


def quarter_errors(edges):
    """Quarter spacing errors, scaled to the 1.6 ns period, for rising edges of 0, 90, 180, 270 deg.

    edges is four arrays of rising edge times. Each 0 deg edge starts a cycle,
    and its quarters are taken to the next edge of each later phase. Returns
    the mean error of each of the four quarters in seconds.
    """
    if len(edges) != 4:
        raise RingTableError("four phases are needed")
    edges = [np.asarray(phase, dtype=float) for phase in edges]
    reference = edges[0]
    if reference.size < 3:
        raise RingTableError("too few 0 deg edges")
    errors = []
    for first, second in zip(reference[:-1], reference[1:]):
        period = second - first
        marks = [first]
        for phase in edges[1:]:
            later = phase[(phase > marks[-1]) & (phase < second)]
            if later.size == 0:
                raise RingTableError("phases are missing or out of order within a cycle")
            marks.append(later[0])
        marks.append(second)
        quarters = np.diff(marks)
        errors.append((quarters - period / 4) * NOMINAL_PERIOD / period)
    return np.mean(errors, axis=0)


# ------------------------------------------------------------------------------
# Proportional step
# ------------------------------------------------------------------------------
def step_settling(crossings, edge, before, after, fraction=0.1):
    """Frequency step and settling time after a code edge.

    before and after are (start, stop) spans, in seconds, where the frequency is
    taken as settled. The settling time runs from the edge to the end of the
    last period that is more than fraction of the step away from the final value.
    """
    crossings = np.asarray(crossings, dtype=float)
    if crossings.size < 3 or np.any(np.diff(crossings) <= 0.0):
        raise RingTableError("too few or unordered crossings")
    ends = crossings[1:]
    frequency = 1.0 / np.diff(crossings)

    def settled(span):
        inside = (ends > span[0]) & (ends <= span[1])
        if np.count_nonzero(inside) < 2:
            raise RingTableError("too few periods in a settled span")
        return float(np.mean(frequency[inside]))

    start, final = settled(before), settled(after)
    step = final - start
    if abs(step) < 1e-6 * final:
        raise RingTableError("the code edge did not move the frequency")
    moving = (ends > edge) & (ends <= after[0]) & (np.abs(frequency - final) > fraction * abs(step))
    last = ends[moving].max() if np.any(moving) else edge
    return step, float(last - edge)


# ------------------------------------------------------------------------------
# Supply sensitivity
# ------------------------------------------------------------------------------
def largest_change_ppm(reference, others):
    """Largest |f - reference| / reference over the others, in ppm."""
    values = np.asarray(others, dtype=float)
    if values.size == 0:
        raise RingTableError("no frequency to compare")
    if not (np.isfinite(reference) and reference > 0.0 and np.all(np.isfinite(values)) and np.all(values > 0.0)):
        raise RingTableError("frequencies must be finite and positive")
    return float(np.max(np.abs(values - reference)) / reference * 1e6)
