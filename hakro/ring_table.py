# ==============================================================================
# ring_table.py  ring frequency against band and fine code
# ==============================================================================
import fcntl
import hashlib
import json
import os
import subprocess
import time as clock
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

# Deck timing in ns. A code change disturbs vtop, which settles with its 4.5 pF
# in about 1.8 ns a time constant. Switching band capacitors on
# draws charge from vtop and settles slower than switching them off. On the
# drawn ring a move of eight bands read 38 MHz off after 9 ns at ss and -40 C,
# and a move of twelve still drifted about 1 MHz after 11 ns, so a move of more
# than four bands is given 20 ns.
# A change of many fine units there kicks the DAC's shared gate, and the ring
# creeps back by about 2 MHz over the next 15 ns, so those changes and the
# start wait 30 ns before their window.
# A change of one fine unit switches one current group on or off, and the
# charge of its drain node kicks vtop: on the drawn ring the ring reads about
# 1.2 MHz fast 1 to 5 ns after fine 0 to 1 (tt, -40 C), against a settled step
# of 0.32 MHz, and is within 0.01 MHz of it after 8 ns. The kick moves the
# sampling phase by under 0.01 UI. A fine step is a settled step, so a change
# of one fine unit waits 12 ns.
ENABLE_NS = 1.0
START_NS = 4.0
FIRST_SETTLE_NS = 30.0
FINE_SETTLE_NS = 30.0
BAND_SETTLE_NS = 9.0
FAR_BAND_SETTLE_NS = 20.0
NEXT_SETTLE_NS = 2.0
UNIT_SETTLE_NS = 12.0
NEAR_BANDS = 4
WINDOW_NS = 5.5
EDGE_NS = 0.05
MIN_CROSSINGS = 3

# Largest time step in ps. The ring runs slow by about 1.9 ppm times the square
# of the largest step (1200 ppm at 25 ps, 450 ppm at 15 ps, 50 ppm at 5 ps),
# and the time-step control scatters codes by up to 100 ppm at 25 ps and
# 10 ppm at 15 ps. The table is taken at 15 ps and scaled to 5 ps at two codes,
# and fine steps, each about 800 ppm, are taken at 10 ps.
TABLE_STEP_PS = 15
PAIR_STEP_PS = 10
EXACT_STEP_PS = 5

# model table: measured grid, and the targets whose codes are taken again at 5 ps.
# Every band is measured at both fine ends. On the drawn ring the band bits run
# at a radix of 1.9 to 2.0, and a grid of bands 0, 5, 10, 16, 21, 26 and 31
# missed the bands between by up to 0.4% (ff, 125 C, band 8), six fine steps.
GRID_BANDS = tuple(range(BAND_MAX + 1))
SHAPE_BANDS = (0, 16, 31)
SPLIT_BAND = 16
ANCHOR_HZ = (625e6, 750e6)

PHASES = (0, 45, 90, 135, 180, 225, 270, 315)


class RingTableError(RuntimeError):
    pass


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


def period_from_crossings(crossings, least=MIN_CROSSINGS):
    crossings = np.asarray(crossings, dtype=float)
    if crossings.size < max(least, 2):
        raise RingTableError(f"{crossings.size} crossings, at least {max(least, 2)} needed")
    if np.any(np.diff(crossings) <= 0.0):
        raise RingTableError("crossing times are not increasing")

    # least-squares slope of crossing time against cycle count
    count = np.arange(crossings.size, dtype=float)
    slope, _ = np.polyfit(count, crossings, 1)
    return float(slope)


def window_frequencies(time, value, opens, window, least=MIN_CROSSINGS):
    """Frequency in each window of the given length opening at the given times."""
    crossings = rising_crossings(time, value)
    if len(opens) and time[-1] < opens[-1] + window:
        raise RingTableError("waveform ends before the last window")
    frequencies = []
    for low in opens:
        inside = crossings[(crossings >= low) & (crossings <= low + window)]
        frequencies.append(1.0 / period_from_crossings(inside, least))
    return frequencies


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

    The step of bands b and b + 1 is the larger of their differences at fine 0
    and at fine 127, and it is taken against the smaller fine range of the two
    (fine 0 to fine 127). The pair with the largest ratio is returned.
    """
    table = checked_table(table)
    bands = sorted(bands)
    if not bands:
        raise RingTableError("no band reaches the cover interval")
    pairs = [(band, band + 1) for band in bands if band + 1 in bands]
    if not pairs:
        raise RingTableError(f"bands {bands} hold no neighbouring pair")
    worst = None
    for first, second in pairs:
        step = max(abs(table[first, fine] - table[second, fine]) for fine in (0, FINE_MAX))
        span = min(abs(table[band, FINE_MAX] - table[band, 0]) for band in (first, second))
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


def settle_times(codes):
    """Settling before each window, from the size of the code change."""
    settles = []
    for index, (band, fine) in enumerate(codes):
        if index == 0:
            settles.append(FIRST_SETTLE_NS)
            continue
        # a carry such as 63 to 64 turns every current group over at once, and
        # their drains kick the shared gate of the DAC for several ns
        last_band, last_fine = codes[index - 1]
        if abs(fine - last_fine) > 1 or bin(fine ^ last_fine).count("1") > 1:
            settles.append(FINE_SETTLE_NS)
        elif band != last_band:
            # a move that switches on more than the smallest bit's capacitors
            # draws charge from vtop
            far = abs(band - last_band) > NEAR_BANDS or fine != last_fine or (band & ~last_band) > 1
            settles.append(FAR_BAND_SETTLE_NS if far else BAND_SETTLE_NS)
        elif fine != last_fine:
            settles.append(UNIT_SETTLE_NS)
        else:
            settles.append(NEXT_SETTLE_NS)
    return settles


def deck_text(codes, includes, wave_path, vdd, settles, window=WINDOW_NS, step_ps=TABLE_STEP_PS):
    starts, opens = schedule(settles, window)
    stop = opens[-1] + window + 0.5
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
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "save v(p0) v(p180)",
        f"tran 5p {stop:.6g}n 0 {step_ps}p",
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
ROOT = Path(__file__).resolve().parent.parent
KEPT = ROOT / "build" / "ring_table"
TABLE_CELLS = ("ring", "clk_buf", "rx_bias", "clk_load")
POLL_S = 2.0

# CPU seconds of the ngspice runs behind every table, split into runs made
# here and runs read back from KEPT
RUN_CPU_S = {"own": 0.0, "kept": 0.0}


def load_path():
    return str(ROOT / "cells" / "clk_load.sp")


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


def digest(text):
    return hashlib.sha256(text.encode()).hexdigest()


def kept_cells(header, netlist):
    """Closed netlist of the table's cells, written once under its digest."""
    text = closed_netlist([header, netlist, load_path()])
    path = KEPT / f"cells-{digest(text)[:20]}.spice"
    if not path.is_file():
        KEPT.mkdir(parents=True, exist_ok=True)
        partial = path.with_suffix(f".{os.getpid()}")
        partial.write_text(text)
        partial.replace(path)
    return path


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
# A run is kept under the digest of its deck, its netlist and this file, so a
# bench that asks for the same run reads the frequencies back, and one that
# asks while another makes it waits on its lock.
def run_key(codes, settles, cells, vdd, window, step_ps, least):
    text, _ = deck_text(codes, ["<cells>"], "<wave>", vdd, settles, window, step_ps)
    source = Path(__file__).read_text()
    return digest("\n".join([cells.read_text(), text, f"least {least}", source]))[:32]


def take_lock(key):
    """Open lock of a kept run, or None while another process holds it."""
    KEPT.mkdir(parents=True, exist_ok=True)
    handle = open(KEPT / f"run-{key}.lock", "w")
    try:
        fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
    except BlockingIOError:
        handle.close()
        return None
    return handle


def read_kept(key, count):
    path = KEPT / f"run-{key}.json"
    if not path.is_file():
        return None
    try:
        kept = json.loads(path.read_text())
        found = [float(hz) for hz in kept["frequencies"]]
        cpu_s = float(kept["cpu_s"])
    except (ValueError, KeyError, TypeError) as error:
        raise RingTableError(f"unreadable kept run {path}: {error}") from None
    if len(found) != count or not all(np.isfinite(hz) and hz > 0 for hz in found):
        raise RingTableError(f"kept run {path} holds {len(found)} frequencies, {count} expected")
    return found, cpu_s


def write_kept(key, found, cpu_s, deck):
    path = KEPT / f"run-{key}.json"
    partial = path.with_suffix(f".{os.getpid()}")
    partial.write_text(json.dumps({"frequencies": found, "cpu_s": cpu_s, "deck": str(deck)}))
    partial.replace(path)


def _start(codes, settles, cells, workdir, name, vdd, window, step_ps):
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    deck_path = workdir / f"{name}.sp"
    wave_path = workdir / f"{name}.txt"
    log_path = workdir / f"{name}.log"
    if wave_path.exists():
        wave_path.unlink()
    text, opens = deck_text(codes, [cells], wave_path, vdd, settles, window, step_ps)
    deck_path.write_text(text)
    log = open(log_path, "w")
    process = subprocess.Popen(["ngspice", "-b", str(deck_path)], stdout=log, stderr=subprocess.STDOUT)
    return process, log, log_path, wave_path, opens, window, deck_path


def _done(process, block):
    """(exit code, CPU seconds) of a finished run, or None while it runs."""
    pid, status, usage = os.wait4(process.pid, 0 if block else os.WNOHANG)
    if pid == 0:
        return None
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


def _finish(ended, log, log_path, wave_path, opens, window, least):
    code, _ = ended
    log.close()
    check_run(code, log_path)
    time, value = read_wave(wave_path)
    return window_frequencies(time, value, [t * 1e-9 for t in opens], window * 1e-9, least)


def check_run(code, log_path):
    """Raise unless ngspice exited cleanly with no error line in its log."""
    text = Path(log_path).read_text(errors="replace")
    lines = [line.lstrip().lower() for line in text.splitlines()]
    if code != 0 or any(line.startswith("error") or "timestep too small" in line for line in lines):
        raise RingTableError(f"ngspice failed (exit {code}), see {log_path}")


def run_sequences(sequences, header, netlist, workdir, vdd, jobs=1, window=WINDOW_NS, step_ps=TABLE_STEP_PS,
                  least=MIN_CROSSINGS, name="ring"):
    """Frequencies in Hz for each sequence of (band, fine) codes, one transient a sequence."""
    for path in (header, netlist):
        if not Path(path).is_file():
            raise RingTableError(f"missing input {path}")
    for codes in sequences:
        if not codes:
            raise RingTableError("empty code sequence")
        for band, fine in codes:
            code_bits(band, BAND_BITS)
            code_bits(fine, FINE_BITS)

    cells = kept_cells(header, netlist)
    plans = []
    for index, codes in enumerate(sequences):
        codes = [(int(band), int(fine)) for band, fine in codes]
        settles = settle_times(codes)
        plans.append((codes, settles, run_key(codes, settles, cells, vdd, window, step_ps, least)))

    results = [None] * len(sequences)
    waiting = list(range(len(sequences)))
    running = []
    try:
        while waiting or running:
            moved = False
            for index in list(waiting):
                if len(running) >= max(1, jobs):
                    break
                codes, settles, key = plans[index]
                lock = take_lock(key)
                if lock is None:
                    continue
                waiting.remove(index)
                moved = True
                kept = read_kept(key, len(codes))
                if kept is not None:
                    results[index] = kept[0]
                    RUN_CPU_S["kept"] += kept[1]
                    lock.close()
                    continue
                handle = _start(codes, settles, cells, workdir, f"{name}_{index:03d}", vdd, window, step_ps)
                running.append((index, handle, lock))

            # a run of ours ends whatever other processes hold, so block on it
            # only when nothing else is waiting
            for entry in list(running):
                ended = _done(entry[1][0], block=not waiting and entry is running[0])
                if ended is None:
                    continue
                index, (process, log, log_path, wave_path, opens, window_ns, deck), lock = entry
                running.remove(entry)
                found = _finish(ended, log, log_path, wave_path, opens, window_ns, least)
                write_kept(plans[index][2], found, ended[1], deck)
                RUN_CPU_S["own"] += ended[1]
                results[index] = found
                lock.close()
                moved = True
            if not moved:
                clock.sleep(POLL_S)
    finally:
        for _, handle, lock in running:
            handle[0].kill()
            handle[0].wait()
            handle[1].close()
            lock.close()
    return results


def supply(vdd):
    return float(os.environ.get("SIGNOFF_VDD", "1.8")) if vdd is None else float(vdd)


def measure(codes, header, netlist, workdir, jobs=1, vdd=None, chunk=128, window=WINDOW_NS, step_ps=EXACT_STEP_PS):
    """Frequencies in Hz at the given (band, fine) codes, in order."""
    codes = [(int(band), int(fine)) for band, fine in codes]
    if not codes:
        return []
    count = max(max(1, jobs), -(-len(codes) // chunk))
    size = -(-len(codes) // count)
    pieces = [codes[i:i + size] for i in range(0, len(codes), size)]
    found = run_sequences(pieces, header, netlist, workdir, supply(vdd), jobs, window, step_ps)
    return [hz for piece in found for hz in piece]


def endpoint_table(header, netlist, workdir, jobs=1, vdd=None, bands=None):
    bands = range(BAND_MAX + 1) if bands is None else bands
    codes = [(band, fine) for band in bands for fine in (0, FINE_MAX)]
    return dict(zip(codes, measure(codes, header, netlist, workdir, jobs, vdd, step_ps=TABLE_STEP_PS)))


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
# Model table
# ------------------------------------------------------------------------------
def grid_sequences():
    """Codes of the measured grid in four runs: each fine end over the upper and the lower bands.

    Each run steps the band code down, so that capacitors are switched off. The
    shape codes close the second run.
    """
    upper = [band for band in reversed(GRID_BANDS) if band >= SPLIT_BAND]
    lower = [band for band in reversed(GRID_BANDS) if band < SPLIT_BAND]
    shape = [(band, FINE_MID) for band in reversed(SHAPE_BANDS)]
    return [[(band, FINE_MAX) for band in upper],
            [(band, FINE_MAX) for band in lower] + shape,
            [(band, 0) for band in upper],
            [(band, 0) for band in lower]]


def table_from_grid(grid):
    """32 x 128 table in Hz from the grid's frequencies, {(band, fine): hz}.

    Each band's ends are measured. Each band's fine curve is a quadratic in
    the fine code through its ends, whose bow is taken at fine 64 on the shape
    bands and is quadratic over the bands.
    """
    needed = [code for codes in grid_sequences() for code in codes]
    missing = [code for code in needed if code not in grid]
    if missing:
        raise RingTableError(f"grid lacks codes {missing}")
    if any(not np.isfinite(grid[code]) or grid[code] <= 0.0 for code in needed):
        raise RingTableError("grid holds a non-finite or non-positive frequency")

    bands = np.arange(BAND_MAX + 1)
    ends = {fine: np.array([grid[(band, fine)] for band in bands], dtype=float) for fine in (0, FINE_MAX)}

    # bow of the fine curve above the straight line, as a share of the fine range
    middle = FINE_MID * (FINE_MAX - FINE_MID) / FINE_MAX ** 2
    bows = {}
    for band in SHAPE_BANDS:
        low, high = ends[0][band], ends[FINE_MAX][band]
        share = (grid[(band, FINE_MID)] - low) / (high - low)
        bows[band] = (share - FINE_MID / FINE_MAX) / middle
    bow = np.polyval(np.polyfit(SHAPE_BANDS, [bows[band] for band in SHAPE_BANDS], len(SHAPE_BANDS) - 1), bands)

    fine = np.arange(FINE_MAX + 1) / FINE_MAX
    shape = fine[None, :] + bow[:, None] * fine[None, :] * (1.0 - fine[None, :])
    return ends[0][:, None] + (ends[FINE_MAX] - ends[0])[:, None] * shape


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


def nearest_measured(grid, target_hz):
    """(band, fine) of the measured grid whose frequency lies nearest the target."""
    if not grid:
        raise RingTableError("no grid code to anchor the table")
    values = list(grid.values())
    if not all(np.isfinite(hz) and hz > 0 for hz in values):
        raise RingTableError("grid holds a non-finite or non-positive frequency")
    return min(grid, key=lambda code: abs(grid[code] - target_hz))


def step_correction(table, anchors):
    """Table scaled by the ratio of exact to coarse frequency at the anchors.

    anchors is a list of (coarse Hz, exact Hz). The ratio is taken as
    1 + a + b f^2, since the time-step error grows with the square of
    frequency, through two anchors at least 5% apart, or as a constant.
    """
    table = checked_table(table)
    if not anchors:
        raise RingTableError("no anchor to scale the table")
    coarse = np.array([a for a, _ in anchors], dtype=float)
    exact = np.array([b for _, b in anchors], dtype=float)
    if not (np.all(np.isfinite(coarse)) and np.all(np.isfinite(exact))) or np.any(coarse <= 0) or np.any(exact <= 0):
        raise RingTableError("anchor holds a non-finite or non-positive frequency")
    ratio = exact / coarse
    order = np.argsort(coarse)
    low, high = order[0], order[-1]
    if coarse[high] > 1.05 * coarse[low]:
        slope = (ratio[high] - ratio[low]) / (coarse[high] ** 2 - coarse[low] ** 2)
        return table * (ratio[low] + slope * (table ** 2 - coarse[low] ** 2))
    return table * float(np.mean(ratio))


def model_table(header, netlist, workdir, vdd, jobs=4):
    """Ring frequency in Hz for every (band, fine) code at pup = pdn = 0, as a 32 x 128 array.

    The netlist must hold ring, clk_buf and rx_bias.
    The grid is taken with a 15 ps time step, and the table is scaled to a 5 ps
    step at its codes nearest 625 and 750 MHz.
    """
    workdir = Path(workdir)
    vdd = supply(vdd)
    sequences = grid_sequences()
    found = run_sequences(sequences, header, netlist, workdir / "grid", vdd, jobs, step_ps=TABLE_STEP_PS, least=2)
    grid = {code: hz for codes, piece in zip(sequences, found) for code, hz in zip(codes, piece)}
    coarse = table_from_grid(grid)

    # Anchors are measured grid codes. An anchor between grid bands compared the
    # 5 ps run with the interpolated table, and on the drawn ring that took a 1%
    # interpolation error for time-step error and scaled the slow bands 2% high.
    codes = sorted({nearest_measured(grid, hz) for hz in ANCHOR_HZ})
    exact = run_sequences([[code] for code in codes], header, netlist, workdir / "anchor", vdd, jobs,
                          step_ps=EXACT_STEP_PS)
    return step_correction(coarse, [(grid[code], hz[0]) for code, hz in zip(codes, exact)])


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
