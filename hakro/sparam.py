# ==============================================================================
# sparam.py  channel S-parameters and pulse response by FFT
# ==============================================================================
import pathlib
import shutil
import subprocess

import numpy as np

from hakro import pwl

ROOT = pathlib.Path(__file__).resolve().parent.parent
CHANNEL = ROOT / "benches" / "lib" / "channel.sp"

NEAR = ("a1p", "a1n", "vp", "vn", "a2p", "a2n")
FAR = ("b1p", "b1n", "wp", "wn", "b2p", "b2n")
PAIRS = {"victim": ("vp", "vn"), "aggressor1": ("a1p", "a1n"), "aggressor2": ("a2p", "a2n")}
R_PORT = 50.0


class SimulationError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------
def run_ngspice(deck_text, folder, name="deck.sp"):
    """Write a deck into folder, run ngspice in batch mode and return its log."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SimulationError("ngspice is not on PATH")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(deck_text)
    result = subprocess.run([ngspice, "-b", name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / (pathlib.Path(name).stem + ".log")).write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with {result.returncode} on {name}:\n{log[-2000:]}")

    # ngspice keeps going after some errors, so its log is read as well
    for line in log.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "fatal" in lowered or "singular matrix" in lowered:
            raise SimulationError(f"ngspice reported a failure on {name}: {line.strip()}")
    return log


def read_table(path):
    """Vectors of a wrdata file written with wr_singlescale and wr_vecnames.

    A complex vector has two columns under the same name (real, imaginary) and
    is returned as one complex array. Anything short of a full numeric table
    raises ValueError.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such table")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise ValueError(f"{path}: needs a header and at least one row")
    header, rows = lines[0], lines[1:]
    if any(len(row) != len(header) for row in rows):
        raise ValueError(f"{path}: rows do not match the {len(header)} columns of the header")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise ValueError(f"{path}: table holds a value that is not a number") from None
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: table holds NaN or infinity")

    vectors = {}
    column = 0
    while column < len(header):
        name = header[column].lower()
        if name in vectors:
            raise ValueError(f"{path}: vector {name} appears twice")
        if column + 1 < len(header) and header[column + 1].lower() == name:
            vectors[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            vectors[name] = data[:, column]
            column += 1
    return vectors


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
def _terminated_channel(prefix, driven, sources, channel_params):
    """One channel with 50 ohm on every conductor end, the driven pair fed by sources.

    The sources drive nodes src_p and src_n. They and their nodes are renamed
    with the prefix, so several instances can share one deck.
    """
    near = [f"{prefix}_{pin}" for pin in NEAR]
    far = [f"{prefix}_{pin}" for pin in FAR]
    feeds = dict(zip(PAIRS[driven], ("src_p", "src_n")))
    lines = []
    for pin in NEAR + FAR:
        node = f"{prefix}_{pin}"
        if pin in feeds:
            lines.append(f"rs_{node} {prefix}_{feeds[pin]} {node} {R_PORT:g}")
        else:
            lines.append(f"rt_{node} {node} 0 {R_PORT:g}")
    for source in sources:
        name, rest = source.split(" ", 1)
        rest = rest.replace("src_p", f"{prefix}_src_p").replace("src_n", f"{prefix}_src_n")
        lines.append(f"{name}_{prefix} {rest}")
    params = " ".join(f"{key}={value}" for key, value in sorted(channel_params.items()))
    lines.append(f"x{prefix} {' '.join(near + far)} channel {params}".rstrip())
    return lines


def _differential(prefix, pin_p, pin_n):
    return f"v({prefix}_{pin_p})-v({prefix}_{pin_n})"


def ac_deck(table, f_points, f_stop, channel_path=CHANNEL, channel_params=None):
    """Victim S21 (s21), and far-end (fext1, fext2) and near-end (next1) crosstalk.

    Each pair is driven by 1 V differential behind 50 ohm a side, so the
    incident wave is 0.5 V and S = 2 * Vdiff. The frequencies run from 0 to
    f_stop in f_points points, or are the single point f_stop if f_points is 1.
    """
    channel_params = channel_params or {}
    sources = ["vsp src_p 0 dc 0 ac 0.5", "vsn src_n 0 dc 0 ac 0.5 180"]
    lines = ["* channel S-parameters", f".include {channel_path}"]
    for driven in PAIRS:
        lines += _terminated_channel(driven, driven, sources, channel_params)
    sweep = f"ac lin 1 {f_stop:g} {f_stop:g}" if f_points == 1 else f"ac lin {f_points} 0 {f_stop:g}"
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        sweep,
        f"let s21 = 2*({_differential('victim', 'wp', 'wn')})",
        f"let fext1 = 2*({_differential('aggressor1', 'wp', 'wn')})",
        f"let fext2 = 2*({_differential('aggressor2', 'wp', 'wn')})",
        f"let next1 = 2*({_differential('aggressor1', 'vp', 'vn')})",
        f"wrdata {table} s21 fext1 fext2 next1",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def pulse_deck(table, width_s, start_s, stop_s, step_s, channel_path=CHANNEL, channel_params=None):
    """Transient of one isolated bit of 1 V differential through the victim."""
    channel_params = channel_params or {}
    points = pwl.level_points([1.0, 0.0], width_s, start_s=start_s)
    points.append((stop_s, 0.0))
    sources = [pwl.pwl_line("vsp", "src_p", "0", points, scale=0.5),
               pwl.pwl_line("vsn", "src_n", "0", points, scale=-0.5)]
    lines = ["* channel isolated pulse", f".include {channel_path}"]
    lines += _terminated_channel("victim", "victim", sources, channel_params)
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {step_s:g} {stop_s:g} 0 {step_s:g}",
        f"let vout = {_differential('victim', 'wp', 'wn')}",
        f"wrdata {table} vout",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def loss_db(s21):
    """Insertion loss as a positive dB number."""
    return -20.0 * np.log10(np.abs(s21))


def worst_crosstalk_db(values):
    """The largest crosstalk in dB (the least negative) of two or more terms."""
    values = [float(np.real_if_close(value)) for value in values]
    if len(values) < 2 or not all(np.isfinite(values)):
        raise ValueError(f"need two or more finite crosstalk figures, got {values}")
    return max(values)


# ------------------------------------------------------------------------------
# Pulse response
# ------------------------------------------------------------------------------
def trapezoid_spectrum(freq_hz, width_s, edge_s, centre_s):
    """Fourier transform of a unit pulse with linear edges.

    width_s is the time between the 50% points and edge_s the 10-90% time of
    each edge, whose full ramp is 1.25 edge_s.
    """
    ramp_s = edge_s / 0.8
    freq_hz = np.asarray(freq_hz, dtype=float)
    return (width_s * np.sinc(freq_hz * width_s) * np.sinc(freq_hz * ramp_s)
            * np.exp(-2j * np.pi * freq_hz * centre_s))


def pulse_response(freq_hz, response, width_s, edge_s, centre_s):
    """Time response of a linear system to a unit trapezoidal pulse.

    freq_hz must run from 0 in equal steps to the Nyquist frequency of the
    result, and response is the complex transfer function at those points.
    Returns the time points and the response, one period 1/df long.
    """
    freq_hz = np.asarray(freq_hz, dtype=float)
    response = np.asarray(response, dtype=complex)
    if freq_hz.ndim != 1 or freq_hz.size < 8 or response.shape != freq_hz.shape:
        raise ValueError("need equal 1-D arrays of eight or more frequencies and responses")
    step = freq_hz[1] - freq_hz[0]
    if freq_hz[0] != 0 or step <= 0 or not np.allclose(np.diff(freq_hz), step, rtol=1e-6, atol=0):
        raise ValueError("frequencies must start at 0 and rise in equal steps")
    if not np.all(np.isfinite(response)):
        raise ValueError("response holds NaN or infinity")

    count = 2 * (freq_hz.size - 1)
    time_step = 1.0 / (count * step)
    spectrum = response * trapezoid_spectrum(freq_hz, width_s, edge_s, centre_s)
    spectrum[0] = spectrum[0].real
    spectrum[-1] = spectrum[-1].real
    wave = np.fft.irfft(spectrum, n=count) / time_step
    return np.arange(count) * time_step, wave


def cursors(time_s, wave, unit_s, count=2):
    """Time and value of the main cursor and of count post-cursors after it.

    The main cursor is the largest magnitude of the wave.
    """
    time_s = np.asarray(time_s, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time_s.ndim != 1 or wave.shape != time_s.shape or time_s.size < 2:
        raise ValueError("time and wave must be equal 1-D arrays")
    peak = int(np.argmax(np.abs(wave)))
    times = time_s[peak] + unit_s * np.arange(count + 1)
    if times[-1] > time_s[-1]:
        raise ValueError("the wave ends before the last post-cursor")
    return times, np.interp(times, time_s, wave)
