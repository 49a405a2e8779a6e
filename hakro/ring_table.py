# ==============================================================================
# ring_table.py  ring frequency against band and fine code
# ==============================================================================
import os
import subprocess
from pathlib import Path

import numpy as np

BAND_BITS = 5
FINE_BITS = 7
BAND_MAX = (1 << BAND_BITS) - 1
FINE_MAX = (1 << FINE_BITS) - 1

COVER_LOW_HZ = 590e6
COVER_HIGH_HZ = 660e6

# fine codes whose steps are checked: the ends and the carry into the MSB
STEP_PAIRS = ((0, 1), (63, 64), (126, 127))

ENABLE_NS = 1.0
START_NS = 4.0
SETTLE_NS = 6.0
STEP_SETTLE_NS = 10.0
NEXT_SETTLE_NS = 2.0
WINDOW_NS = 8.5
STEP_WINDOW_NS = 6.0
EDGE_NS = 0.05
MIN_CROSSINGS = 3
MAX_STEP_PS = 20

PHASES = (0, 45, 90, 135, 180, 225, 270, 315)


class RingTableError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Crossings and periods
# ------------------------------------------------------------------------------
def rising_crossings(time, value, level=0.0):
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


def period_from_crossings(crossings):
    crossings = np.asarray(crossings, dtype=float)
    if crossings.size < MIN_CROSSINGS:
        raise RingTableError(f"{crossings.size} crossings, at least {MIN_CROSSINGS} needed")
    if np.any(np.diff(crossings) <= 0.0):
        raise RingTableError("crossing times are not increasing")

    # least-squares slope of crossing time against cycle count
    count = np.arange(crossings.size, dtype=float)
    slope, _ = np.polyfit(count, crossings, 1)
    return float(slope)


def window_frequencies(time, value, opens, window):
    """Frequency in each window of the given length opening at the given times."""
    crossings = rising_crossings(time, value)
    if len(opens) and time[-1] < opens[-1] + window:
        raise RingTableError("waveform ends before the last window")
    frequencies = []
    for low in opens:
        inside = crossings[(crossings >= low) & (crossings <= low + window)]
        frequencies.append(1.0 / period_from_crossings(inside))
    return frequencies


# ------------------------------------------------------------------------------
# Cover and step
# ------------------------------------------------------------------------------
def band_ranges(table):
    """Frequency range of each band from {(band, fine): hz}."""
    ranges = {}
    for (band, fine), hz in table.items():
        low, high = ranges.get(band, (np.inf, -np.inf))
        ranges[band] = (min(low, hz), max(high, hz))
    return ranges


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


def schedule(settles, window):
    """Code change times and window openings, in ns."""
    starts, opens = [], []
    time = START_NS
    for settle in settles:
        starts.append(time)
        opens.append(time + settle)
        time += settle + window
    return starts, opens


def clock_load(node):
    """Gate area of a sampler clock pin and a deserialiser phase pin, with wire."""
    return [
        f"xldn_{node} 0 {node} 0 0 sky130_fd_pr__nfet_01v8 w=8.1 l=0.15 ad=2.35 as=2.35 pd=16.78 ps=16.78",
        f"xldp_{node} vdd {node} vdd vdd sky130_fd_pr__pfet_01v8 w=5.15 l=0.15 ad=1.49 as=1.49 pd=10.88 ps=10.88",
        f"cw_{node} {node} 0 12f",
    ]


def deck_text(codes, header, netlist, ring_path, wave_path, vdd, settles, window=WINDOW_NS):
    starts, opens = schedule(settles, window)
    stop = opens[-1] + window + 0.5
    pins = [f"band{bit}" for bit in range(BAND_BITS - 1, -1, -1)]
    pins += [f"fine{bit}" for bit in range(FINE_BITS - 1, -1, -1)]
    columns = [code_bits(band, BAND_BITS) + code_bits(fine, FINE_BITS) for band, fine in codes]

    lines = [
        "* ring frequency table",
        f".include {header}",
        f".include {netlist}",
        f".include {ring_path}",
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
        lines += clock_load(f"ck{phase}")
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "save v(p0) v(p180)",
        "option method=gear",
        f"tran 5p {stop:.6g}n 0 {MAX_STEP_PS}p",
        "let diff = v(p0) - v(p180)",
        "set wr_singlescale",
        f"wrdata {wave_path} diff",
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


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def _ring_path():
    return str(Path(__file__).resolve().parent.parent / "cells" / "ring.sp")


def _start(codes, header, netlist, workdir, name, vdd, settles, window):
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    deck_path = workdir / f"{name}.sp"
    wave_path = workdir / f"{name}.txt"
    log_path = workdir / f"{name}.log"
    if wave_path.exists():
        wave_path.unlink()
    text, opens = deck_text(codes, header, netlist, _ring_path(), wave_path, vdd, settles, window)
    deck_path.write_text(text)
    log = open(log_path, "w")
    process = subprocess.Popen(["ngspice", "-b", str(deck_path)], stdout=log, stderr=subprocess.STDOUT)
    return process, log, log_path, wave_path, opens, window


def _finish(process, log, log_path, wave_path, opens, window):
    code = process.wait()
    log.close()
    text = Path(log_path).read_text(errors="replace")
    lines = [line.lstrip().lower() for line in text.splitlines()]
    failed = code != 0 or any(line.startswith("error") or "timestep too small" in line for line in lines)
    if failed:
        raise RingTableError(f"ngspice failed (exit {code}), see {log_path}")
    time, value = read_wave(wave_path)
    return window_frequencies(time, value, [t * 1e-9 for t in opens], window * 1e-9)


def settle_times(codes, settle=SETTLE_NS):
    """Long settling after a band change or a change of more than one fine bit.

    A carry such as 63 to 64 turns seven current sources over at once, and
    their drains kick the shared gate of the DAC for several nanoseconds.
    """
    settles = []
    for index, (band, fine) in enumerate(codes):
        near = False
        if index > 0 and codes[index - 1][0] == band:
            near = bin(codes[index - 1][1] ^ fine).count("1") == 1
        settles.append(NEXT_SETTLE_NS if near else settle)
    return settles


def measure(codes, header, netlist, workdir, jobs=1, vdd=None, chunk=128, window=WINDOW_NS, settle=SETTLE_NS):
    """Frequencies in Hz at the given (band, fine) codes, in order.

    The window must hold two periods wherever it opens, so a short window
    suits only codes known to run above about 560 MHz.
    """
    codes = [(int(band), int(fine)) for band, fine in codes]
    if not codes:
        return []
    for band, fine in codes:
        code_bits(band, BAND_BITS)
        code_bits(fine, FINE_BITS)
    if vdd is None:
        vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    for path in (header, netlist):
        if not Path(path).is_file():
            raise RingTableError(f"missing input {path}")

    count = max(max(1, jobs), -(-len(codes) // chunk))
    size = -(-len(codes) // count)
    pieces = [codes[i:i + size] for i in range(0, len(codes), size)]
    results = [None] * len(pieces)
    running = []
    for index, piece in enumerate(pieces):
        handle = _start(piece, header, netlist, workdir, f"ring_{index:03d}", vdd, settle_times(piece, settle), window)
        running.append((index, handle))
        if len(running) >= max(1, jobs):
            done, handle = running.pop(0)
            results[done] = _finish(*handle)
    for done, handle in running:
        results[done] = _finish(*handle)
    return [hz for piece in results for hz in piece]


def endpoint_table(header, netlist, workdir, jobs=1, vdd=None, bands=None):
    bands = range(BAND_MAX + 1) if bands is None else bands
    codes = [(band, fine) for band in bands for fine in (0, FINE_MAX)]
    return dict(zip(codes, measure(codes, header, netlist, workdir, jobs, vdd)))


def candidate_bands(coarse, low=COVER_LOW_HZ, high=COVER_HIGH_HZ):
    """Bands that can reach low..high, from end frequencies of some bands.

    Frequency falls as the band code rises, so a band whose lowest frequency
    is above high rules out every band below it, and one whose highest is
    under low rules out every band above it.
    """
    ranges = band_ranges(coarse)
    first = max([b for b, (a, _) in ranges.items() if a > high], default=-1) + 1
    last = min([b for b, (_, z) in ranges.items() if z < low], default=BAND_MAX + 1) - 1
    return list(range(first, last + 1))


def serpentine(bands, fines):
    """Codes band by band, with fine codes rising and falling in turn to keep jumps small."""
    codes = []
    for index, band in enumerate(bands):
        codes += [(band, fine) for fine in (fines if index % 2 == 0 else fines[::-1])]
    return codes


def predicted_bands(coarse, bracket, low=COVER_LOW_HZ, high=COVER_HIGH_HZ):
    """Bands of the bracket expected to reach low..high.

    The period is close to linear in the band code, so it is interpolated
    between the coarse bands.
    """
    measured = sorted({band for band, _ in coarse})
    periods = {fine: np.array([1.0 / coarse[(band, fine)] for band in measured]) for fine in (0, FINE_MAX)}
    reach = []
    for band in bracket:
        slowest = 1.0 / np.interp(band, measured, periods[0])
        fastest = 1.0 / np.interp(band, measured, periods[FINE_MAX])
        if fastest >= low and slowest <= high:
            reach.append(band)
    return reach or list(bracket)


def cover_and_step(header, netlist, workdir, jobs=1, vdd=None):
    """Cover of 590..660 MHz in percent, largest checked fine step in MHz, and both tables."""
    workdir = Path(workdir)
    coarse_bands = sorted(set(range(0, BAND_MAX + 1, 8)) | {BAND_MAX})
    coarse = endpoint_table(header, netlist, workdir / "coarse", jobs, vdd, coarse_bands)
    bracket = candidate_bands(coarse)
    if not bracket:
        raise RingTableError("no band can reach 590 to 660 MHz")

    # The expected bands at both codes of each checked step, each pair in one
    # run with one window length. The next band out on each side is taken at
    # its end nearest the cover, and a band found to reach is added in turn,
    # so that no reaching band is left out.
    fines = [fine for pair in STEP_PAIRS for fine in pair]
    bands = predicted_bands(coarse, bracket)
    todo = list(bands)
    steps, bounds = {}, {}
    for attempt in range(len(bracket) + 1):
        checks = []
        if bands[0] > bracket[0]:
            checks.append((bands[0] - 1, 0))
        if bands[-1] < bracket[-1]:
            checks.append((bands[-1] + 1, FINE_MAX))
        checks = [code for code in checks if code not in bounds]
        codes = serpentine(todo, fines) + checks
        found = measure(codes, header, netlist, workdir / f"steps_{attempt}", jobs, vdd,
                        window=STEP_WINDOW_NS, settle=STEP_SETTLE_NS)
        steps.update(zip(codes[:len(codes) - len(checks)], found))
        bounds.update(zip(checks, found[len(codes) - len(checks):]))

        todo = []
        if bands[0] > bracket[0] and bounds[(bands[0] - 1, 0)] <= COVER_HIGH_HZ:
            todo.append(bands[0] - 1)
        if bands[-1] < bracket[-1] and bounds[(bands[-1] + 1, FINE_MAX)] >= COVER_LOW_HZ:
            todo.append(bands[-1] + 1)
        if not todo:
            break
        bands = sorted(set(bands) | set(todo))
    else:
        raise RingTableError("band search did not close")

    ranges = band_ranges(steps)
    reaching = reaching_bands(ranges)
    if not reaching:
        raise RingTableError("no band reaches 590 to 660 MHz")
    table = dict(coarse)
    table.update(bounds)
    return cover_pct(ranges), largest_step(steps, reaching) / 1e6, table, steps


def find_code(target_hz, header, netlist, workdir, jobs=1, vdd=None, table=None):
    """(band, fine, measured Hz) nearest the target, from a given endpoint table or a new one."""
    if table is None:
        table = endpoint_table(header, netlist, workdir, jobs, vdd)
    ranges = band_ranges(table)
    inside = [band for band, (a, b) in ranges.items() if a <= target_hz <= b]
    if inside:
        band = min(inside, key=lambda b: abs(target_hz - 0.5 * sum(ranges[b])))
    else:
        band = min(ranges, key=lambda b: min(abs(target_hz - ranges[b][0]), abs(target_hz - ranges[b][1])))

    # linear guess, then the codes around it
    low, high = table[(band, 0)], table[(band, FINE_MAX)]
    guess = int(round(FINE_MAX * (target_hz - low) / (high - low))) if high != low else 0
    guess = min(max(guess, 0), FINE_MAX)
    around = [fine for fine in range(guess - 3, guess + 4) if 0 <= fine <= FINE_MAX]
    found = measure([(band, fine) for fine in around], header, netlist, Path(workdir) / "find", jobs, vdd)
    best = min(range(len(around)), key=lambda i: abs(found[i] - target_hz))
    return band, around[best], found[best]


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

    The swing is the peak over the last tail seconds, where the stage must still
    oscillate. The start is the moment the first of the good half cycles
    reaches fraction of the swing.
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
    swing = np.max(np.abs(difference[late]))
    level = fraction * swing

    # complete half cycles only, so a run that ends just after a crossing counts
    after = time >= enable
    edges = sign_changes(time[after], difference[after])
    peaks = []
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = (time >= start) & (time <= stop)
        peaks.append(np.max(np.abs(difference[inside])) if np.any(inside) else 0.0)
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
