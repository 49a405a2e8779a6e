# ==============================================================================
# blocks.py  block measurements for the lane model
# ==============================================================================
import math
import os
import pathlib
import re
import shutil
import subprocess
from dataclasses import dataclass

import numpy as np

from hakro import prbs, pwl, raw, ring_table

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "blocks"
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
GAMMA = 1.0                  # channel noise factor taken for short devices
RING_BOUND = 7.33            # least phase noise of a ring, in kT/P (f0/df)^2
BOXCAR_SHARE = 0.8           # share of a boxcar between its 10% and 90% points

PULSE_STEPS_PER_UI = 32
PULSE_UI = 12
PULSE_LEAD_BITS = 3

# proportional deck
PROP_ENABLE_S = 1e-9
PROP_EDGE_S = 50e-12
PROP_FIRST_S = 24e-9         # first kp block
PROP_HOLD_S = 14e-9          # each proportional level
PROP_SKIP_S = 4e-9           # each level fitted from here after its edge
PROP_FIT_FROM_S = 12e-9      # level before the first block
PROP_TAUS_S = np.geomspace(0.2e-9, 20e-9, 160)
# A kp change alone kicks the ring by up to 1.8% and at ss still reads 0.17 MHz
# off 11 ns later, so it is given longer and its level is fitted later.
PROP_LEAD_S = 20e-9
PROP_KP_SKIP_S = 8e-9
# Against 10 ps at tt, a 20 ps step moved the steps by 1.3% at kp = 0 and
# under 0.6% at the others, and the lags by under 2%, for 58% of the points.
PROP_STEP_S = 20e-12         # largest time step

TIMING_STOP_S = 24e-9
TIMING_WINDOW_S = (5e-9, 17e-9)
TEMP_STEP_C = 5.0
APERTURE_SPAN_S = (2.2e-9, 2.75e-9)   # step times searched around the sampler's clock rise at 2.4 ns


class BlockError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    header: pathlib.Path
    netlist: pathlib.Path
    folder: pathlib.Path
    vdd: float
    vdd_tx: float
    temp_c: float


# ------------------------------------------------------------------------------
# Corner
# ------------------------------------------------------------------------------
def corner_from(where=None, environ=None):
    """Corner from the lane's corner dictionary, or from the sign-off variables."""
    environ = os.environ if environ is None else environ
    where = dict(where or {})
    keys = {"header": "SIGNOFF_HEADER", "netlist": "SIGNOFF_NETLIST", "dir": "SIGNOFF_DIR",
            "vdd": "SIGNOFF_VDD", "vdd_tx": "SIGNOFF_VDD_TX", "temp": "SIGNOFF_TEMP", "name": "SIGNOFF_CORNER"}
    values = {}
    for key, variable in keys.items():
        value = where.get(key, environ.get(variable))
        if value in (None, ""):
            raise BlockError(f"no {key} for the corner (set {variable}, or run through signoff)")
        values[key] = value
    try:
        vdd, vdd_tx, temp = float(values["vdd"]), float(values["vdd_tx"]), float(values["temp"])
    except ValueError:
        raise BlockError(f"corner supply or temperature is not a number: {values}") from None
    header, netlist = pathlib.Path(values["header"]), pathlib.Path(values["netlist"])
    for path in (header, netlist):
        if not path.is_file():
            raise BlockError(f"missing {path}")
    return Corner(str(values["name"]), header, netlist, pathlib.Path(values["dir"]), vdd, vdd_tx, temp)


# ------------------------------------------------------------------------------
# Decks and runs
# ------------------------------------------------------------------------------
def render(template, tokens):
    """Deck text from a template in benches/blocks with every @NAME@ replaced."""
    text = (DECKS / template).read_text()
    tokens = dict(tokens)
    used = set(re.findall(r"@([A-Z_]+)@", text))
    missing = used - set(tokens)
    if missing:
        raise BlockError(f"{template}: no value for {', '.join(sorted(missing))}")
    unused = set(tokens) - used
    if unused:
        raise BlockError(f"{template}: holds no {', '.join(sorted(unused))}")
    for name, value in tokens.items():
        text = text.replace(f"@{name}@", str(value))
    return text


def kit_cells():
    """The kit's sky130_fd_sc_hd cells, which hold the logic's clock buffers."""
    return pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_CELLS


def corner_tokens(corner):
    return {"HEADER": corner.header, "NETLIST": corner.netlist, "ROOT": ROOT}


_FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                      r"no such vector|failed!|singular matrix|cannot open|could not find|unknown (subckt|model)|"
                      r"undefined parameter", re.I)


def failures(log):
    return [line.strip() for line in log.splitlines() if _FAILURE.search(line)]


def run_deck(text, folder, name):
    """Write and run one deck in batch mode, and return its log."""
    return run_deck_timed(text, folder, name)[0]


def run_deck_timed(text, folder, name):
    """Write and run one deck in batch mode, and return its log and its own CPU seconds.

    The CPU time is that of this ngspice process alone, so runs of other
    threads of the bench do not add to it.
    """
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise BlockError("ngspice is not on PATH")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    with open(folder / f"{name}.log", "w+") as out:
        process = subprocess.Popen([ngspice, "-b", f"{name}.sp"], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
        _, status, used = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        out.seek(0)
        log = out.read()
    bad = failures(log)
    if process.returncode != 0 or bad:
        raise BlockError(f"ngspice failed on {folder / name}.sp (exit {process.returncode}): {' | '.join(bad[:3])}")
    return log, used.ru_utime + used.ru_stime


_FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


def figures(log, names):
    """The named "name = number" lines of a log, each exactly once and finite."""
    found = {}
    for line in log.splitlines():
        match = _FIGURE.match(line)
        if not match or match[1].lower() not in names:
            continue
        name = match[1].lower()
        if name in found:
            raise BlockError(f"{name} is printed twice")
        try:
            value = float(match[2])
        except ValueError:
            raise BlockError(f"{name} is not a number: {line.strip()}") from None
        if not math.isfinite(value):
            raise BlockError(f"{name} is not finite: {line.strip()}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise BlockError(f"the log lacks {', '.join(missing)}")
    return found


def read_table(path):
    """Vectors of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BlockError(f"no table {path}")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) < 3 or any(len(row) != len(rows[0]) for row in rows):
        raise BlockError(f"{path}: needs a header and rows of equal length")
    try:
        data = np.array(rows[1:], dtype=float)
    except ValueError:
        raise BlockError(f"{path}: holds a value that is not a number") from None
    if not np.all(np.isfinite(data)):
        raise BlockError(f"{path}: holds NaN or infinity")
    vectors, header, column = {}, [name.lower() for name in rows[0]], 0
    while column < len(header):
        name = header[column]
        if column + 1 < len(header) and header[column + 1] == name:
            vectors[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            vectors[name] = data[:, column]
            column += 1
    return vectors


# ------------------------------------------------------------------------------
# Small-signal fits
# ------------------------------------------------------------------------------
def _check_response(freq_hz, response):
    freq_hz = np.asarray(freq_hz, dtype=float)
    response = np.asarray(response)
    if freq_hz.ndim != 1 or freq_hz.size < 8 or response.shape != freq_hz.shape:
        raise BlockError("a response needs eight or more frequencies and equal values")
    if np.any(np.diff(freq_hz) <= 0) or freq_hz[0] <= 0:
        raise BlockError("frequencies must be positive and rising")
    if not np.all(np.isfinite(response)):
        raise BlockError("response holds NaN or infinity")
    return freq_hz, np.abs(response)


def gain_at(freq_hz, response, at_hz):
    """Magnitude at one frequency, interpolated on a log frequency axis."""
    freq_hz, magnitude = _check_response(freq_hz, response)
    if not freq_hz[0] <= at_hz <= freq_hz[-1]:
        raise BlockError(f"{at_hz:g} Hz is outside the sweep")
    return float(np.interp(np.log(at_hz), np.log(freq_hz), magnitude))


def highpass_corner(freq_hz, response, gain, below_hz):
    """Corner of a first-order high-pass of the given pass gain, fitted below below_hz.

    |H|^2 = G^2 (f/fz)^2 / (1 + (f/fz)^2), so (G/|H|)^2 - 1 = fz^2 / f^2.
    """
    freq_hz, magnitude = _check_response(freq_hz, response)
    use = freq_hz < below_hz
    if np.count_nonzero(use) < 4:
        raise BlockError("fewer than four points below the high-pass fit limit")
    excess = (gain / magnitude[use]) ** 2 - 1
    inverse = 1 / freq_hz[use] ** 2
    square = np.sum(excess * inverse) / np.sum(inverse ** 2)
    if not square > 0:
        raise BlockError("the response does not fall towards low frequencies")
    return float(math.sqrt(square))


def lowpass_pole(freq_hz, response, gain, band_hz, known_poles_hz=()):
    """Pole of a first-order low-pass of the given gain, fitted over band_hz.

    Known poles are divided out first, so a cascade's remaining pole can be
    fitted: (G/|H|)^2 / prod(1 + (f/p)^2) - 1 = f^2 / pole^2.
    """
    freq_hz, magnitude = _check_response(freq_hz, response)
    use = (freq_hz >= band_hz[0]) & (freq_hz <= band_hz[1])
    if np.count_nonzero(use) < 4:
        raise BlockError("fewer than four points in the low-pass fit band")
    known = np.ones(np.count_nonzero(use))
    for pole in known_poles_hz:
        known *= 1 + (freq_hz[use] / pole) ** 2
    excess = (gain / magnitude[use]) ** 2 / known - 1
    square_f = freq_hz[use] ** 2
    inverse = np.sum(excess * square_f) / np.sum(square_f ** 2)
    if not inverse > 0:
        raise BlockError("the response does not fall within the fit band")
    return float(1 / math.sqrt(inverse))


def falling_corner(freq_hz, response, gain, above_hz):
    """First frequency above above_hz where the magnitude falls to gain / sqrt(2)."""
    freq_hz, magnitude = _check_response(freq_hz, response)
    level = gain / math.sqrt(2)
    index = np.flatnonzero((freq_hz > above_hz) & (magnitude < level))
    if index.size == 0:
        raise BlockError(f"the magnitude stays above {level:.4g} up to {freq_hz[-1]:g} Hz")
    high = int(index[0])
    if high == 0 or freq_hz[high - 1] <= above_hz:
        raise BlockError("the magnitude is already below half power at the start of the search")
    low = high - 1
    fraction = (magnitude[low] - level) / (magnitude[low] - magnitude[high])
    return float(math.exp(math.log(freq_hz[low]) + fraction * math.log(freq_hz[high] / freq_hz[low])))


def node_response_fit(freq_hz, response, gain, band_hz):
    """Load shelf and roll-off of a node that peaks, fitted over band_hz.

    |H| = G |1 + j f/fz| / |1 + j f/fp| / |1 + j f/fa|^2 with fz <= fp, fitted
    on the log magnitude by a grid search over fz, fp / fz and fa, then a
    finer grid around the best point. Returns (fz, fp, fa) in Hz.
    """
    freq_hz, magnitude = _check_response(freq_hz, response)
    use = (freq_hz >= band_hz[0]) & (freq_hz <= band_hz[1])
    if np.count_nonzero(use) < 8:
        raise BlockError("fewer than eight points in the node fit band")
    f = freq_hz[use]
    target = np.log(magnitude[use] / gain)

    def best(zeros, ratios, rolls):
        shelf = (0.5 * np.log1p((f / zeros[:, None, None]) ** 2)
                 - 0.5 * np.log1p((f / (zeros[:, None, None] * ratios[None, :, None])) ** 2))
        roll = -np.log1p((f / rolls[:, None]) ** 2)
        error = np.sum((shelf[:, :, None, :] + roll[None, None, :, :] - target) ** 2, axis=-1)
        i, j, k = np.unravel_index(int(np.argmin(error)), error.shape)
        return zeros[i], ratios[j], rolls[k]

    low, high = band_hz[0] / 10, band_hz[1] * 10
    zero, ratio, roll = best(np.geomspace(low, high, 41), np.geomspace(1, 30, 31), np.geomspace(low, high * 3, 41))
    for span in (1.3, 1.03):
        zero, ratio, roll = best(np.geomspace(zero / span, zero * span, 27),
                                 np.geomspace(max(1.0, ratio / span), ratio * span, 27),
                                 np.geomspace(roll / span, roll * span, 27))
    return float(zero), float(zero * ratio), float(roll)


def front_response(freq_hz, pad, amp, smp, rate_bps):
    """Fitted amplifier and buffer figures from one AC sweep of the receiver.

    The amplifier's gain and coupling corner are its own. Its output load, the
    buffer, has an input impedance that rises with frequency, so the amplifier
    alone peaks while the cascade stays flat. A chain of two low-passes cannot
    hold both, so the amplifier gets its own half-power frequency and the
    buffer's pole is fitted to the cascade with the amplifier's pole divided
    out. The buffer's gain is its own. The amplifier's own node, which only
    the amplifier eye reads, gets a load shelf and a roll-off fitted from mid
    band to four times the Nyquist frequency.
    """
    pad = np.asarray(pad, dtype=complex)
    if np.any(np.abs(pad) == 0):
        raise BlockError("the pad voltage is zero at some frequency")
    amp_h = np.asarray(amp, dtype=complex) / pad
    smp_h = np.asarray(smp, dtype=complex) / pad
    buf_h = np.asarray(smp, dtype=complex) / np.asarray(amp, dtype=complex)
    nyquist = rate_bps / 2

    # amplifier, from its mid band
    mid = _mid_band(freq_hz, amp_h, nyquist)
    amp_gain = gain_at(freq_hz, amp_h, mid)
    amp_zero = highpass_corner(freq_hz, amp_h, amp_gain, mid / 100)
    amp_pole = falling_corner(freq_hz, amp_h, amp_gain, mid)

    # buffer gain, then the cascade's remaining pole
    buf_gain = gain_at(freq_hz, buf_h, mid)
    buf_pole = lowpass_pole(freq_hz, smp_h, amp_gain * buf_gain, (mid, 4 * nyquist), (amp_pole,))
    load_zero, load_pole, node_pole = node_response_fit(freq_hz, amp_h, amp_gain, (mid, 4 * nyquist))
    return {
        "amp_gain": amp_gain, "amp_zero_hz": amp_zero, "amp_pole_hz": amp_pole,
        "amp_load_zero_hz": load_zero, "amp_load_pole_hz": load_pole, "amp_node_pole_hz": node_pole,
        "buf_gain": buf_gain, "buf_pole_hz": buf_pole,
        "mid_hz": mid,
        "amp_gain_nyquist": gain_at(freq_hz, amp_h, nyquist),
        "buf_gain_nyquist": gain_at(freq_hz, buf_h, nyquist),
        "chain_gain_nyquist": gain_at(freq_hz, smp_h, nyquist),
        "buf_own_pole_hz": lowpass_pole(freq_hz, buf_h, buf_gain, (mid, 4 * nyquist)),
    }


def _mid_band(freq_hz, response, nyquist):
    """Geometric middle between the coupling corner and a tenth of the Nyquist frequency."""
    freq_hz, magnitude = _check_response(freq_hz, response)
    use = freq_hz <= nyquist / 10
    if np.count_nonzero(use) < 8:
        raise BlockError("too few points below a tenth of the Nyquist frequency")
    peak = np.max(magnitude[use])
    rising = np.flatnonzero(use & (magnitude >= peak / math.sqrt(2)))
    corner = freq_hz[rising[0]]
    return float(math.sqrt(corner * nyquist / 10))


# ------------------------------------------------------------------------------
# Large-signal limit
# ------------------------------------------------------------------------------
def tanh_limit(inputs, outputs):
    """Gain G and limit L of the best fit L tanh(G x / L) to a transfer curve."""
    x = np.asarray(inputs, dtype=float)
    y = np.asarray(outputs, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 8:
        raise BlockError("a transfer curve needs eight or more equal input and output points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise BlockError("transfer curve holds NaN or infinity")
    top = float(np.max(np.abs(y)))
    if not top > 0 or np.max(x) <= 0 or np.min(x) >= 0:
        raise BlockError("the transfer curve must swing both ways")

    def fit(limit):
        scaled = np.arctanh(np.clip(y / limit, -1 + 1e-12, 1 - 1e-12)) * limit
        slope = float(np.sum(scaled * x) / np.sum(x * x))
        return float(np.sum((y - limit * np.tanh(slope * x / limit)) ** 2)), slope

    # coarse grid, then a finer one around the best
    grid = top * np.geomspace(1.0005, 20.0, 400)
    errors = [fit(limit)[0] for limit in grid]
    best = int(np.argmin(errors))
    if best == grid.size - 1:
        raise BlockError("the transfer curve shows no limit")
    fine = np.linspace(grid[max(best - 1, 0)], grid[min(best + 1, grid.size - 1)], 201)
    errors = [fit(limit)[0] for limit in fine]
    limit = float(fine[int(np.argmin(errors))])
    return fit(limit)[1], limit


# ------------------------------------------------------------------------------
# Sampler
# ------------------------------------------------------------------------------
def aperture(t10_s, t90_s):
    """Width of the boxcar whose 10% to 90% span equals the sampling function's."""
    span = t90_s - t10_s
    if not span > 0:
        raise BlockError(f"sampling function's 90% point {t90_s:g} s is not after its 10% point {t10_s:g} s")
    return span / BOXCAR_SHARE


def sampler_noise(gm_integral, temp_c, gamma=GAMMA):
    """Input-referred rms noise of one decision from the input pair's integration.

    Each input device's channel noise is integrated with its signal current
    until regeneration, so sigma^2 = 4 k T gamma / integral(gm dt) over the
    whole sampling function. gm_integral covers the 10% to 90% span, which is
    BOXCAR_SHARE of it.
    """
    if not gm_integral > 0:
        raise BlockError("the input pair's transconductance integral must be positive")
    whole = gm_integral / BOXCAR_SHARE
    return math.sqrt(4 * BOLTZMANN * (temp_c + KELVIN) * gamma / whole)


# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------
def edge_delays(reference_s, later_s, longest_s):
    """Delay from the latest reference edge to each later edge.

    Later edges before the first reference edge are skipped. A delay above
    longest_s means the edges are not paired as expected and fails.
    """
    reference_s = np.sort(np.asarray(reference_s, dtype=float))
    later_s = np.asarray(later_s, dtype=float)
    if reference_s.size == 0 or later_s.size == 0:
        raise BlockError("no edges to pair")
    index = np.searchsorted(reference_s, later_s, side="right") - 1
    kept = index >= 0
    if not np.any(kept):
        raise BlockError("every later edge comes before the first reference edge")
    delays = later_s[kept] - reference_s[index[kept]]
    if np.any(delays > longest_s):
        raise BlockError(f"a delay of {np.max(delays):.4g} s exceeds {longest_s:.4g} s")
    return delays


def quarter_positions(edges):
    """Mean position error of the 0, 90, 180 and 270 degree rising edges.

    Each 0 degree edge opens a cycle that the next one closes, and edge k of
    the cycle is compared with k quarters of that cycle. The 0 degree error is
    0 by this definition.
    """
    if len(edges) != 4:
        raise BlockError("four phases are needed")
    edges = [np.sort(np.asarray(phase, dtype=float)) for phase in edges]
    if edges[0].size < 3:
        raise BlockError("too few 0 degree edges")
    errors = []
    for first, second in zip(edges[0][:-1], edges[0][1:]):
        period = second - first
        row = [0.0]
        for k, phase in enumerate(edges[1:], start=1):
            inside = phase[(phase > first) & (phase < second)]
            if inside.size != 1:
                raise BlockError("a phase has no single rising edge within a cycle")
            error = inside[0] - first - k * period / 4
            if abs(error) > period / 8:
                raise BlockError(f"phase {90 * k} is {error:.3g} s from its quarter, so the phases are out of order")
            row.append(error)
        errors.append(row)
    return np.mean(errors, axis=0)


def crossings_both(time_s, value, level=0.0):
    """Times where value crosses level in either direction, interpolated."""
    time_s = np.asarray(time_s, dtype=float)
    value = np.asarray(value, dtype=float) - level
    if time_s.ndim != 1 or time_s.shape != value.shape or time_s.size < 2:
        raise BlockError("waveform needs matching time and value vectors")
    if not (np.all(np.isfinite(time_s)) and np.all(np.isfinite(value))):
        raise BlockError("waveform holds a non-finite sample")
    index = np.flatnonzero(np.signbit(value[:-1]) != np.signbit(value[1:]))
    fraction = value[index] / (value[index] - value[index + 1])
    return time_s[index] + fraction * (time_s[index + 1] - time_s[index])


# ------------------------------------------------------------------------------
# Ring jitter estimate
# ------------------------------------------------------------------------------
def jitter_from_current_noise(noise_a_per_rthz, hz_per_a, frequency_hz):
    """Period jitter from white current noise on the ring's supply.

    The current noise moves the frequency by S_f = (df/dI)^2 S_i, one-sided.
    Its integral is a random walk of timing with a variance of S_f / (2 f0^2)
    a second, so one period adds sigma^2 = S_f / (2 f0^3).
    """
    if not (noise_a_per_rthz > 0 and hz_per_a > 0 and frequency_hz > 0):
        raise BlockError("current noise, sensitivity and frequency must be positive")
    density = (hz_per_a * noise_a_per_rthz) ** 2
    return math.sqrt(density / (2 * frequency_hz ** 3))


def jitter_of_stages(power_w, frequency_hz, temp_c):
    """Lower bound on the period jitter of a ring from its own devices' white noise.

    No ring of inverters does better than L(df) = 7.33 kT/P (f0/df)^2, so the
    period jitter is at least sigma^2 = L df^2 / f0^3 = 7.33 kT / (P f0).
    """
    if not (power_w > 0 and frequency_hz > 0):
        raise BlockError(f"ring power and frequency must be positive (P {power_w:g} W, f {frequency_hz:g} Hz)")
    return math.sqrt(RING_BOUND * BOLTZMANN * (temp_c + KELVIN) / (power_w * frequency_hz))


# ------------------------------------------------------------------------------
# Pulse responses
# ------------------------------------------------------------------------------
def pulse_from(time_s, single_v, quiet_v, bit_start_s, ui_s, dt_s, count, reference_v=None):
    """Half the difference of a single-bit run and a quiet run, at k dt after the bit starts.

    The difference must stay below 2% of the reference peak (the victim's,
    or this pulse's own) before the bit starts, so that an offset between the
    runs or a shifted bit cannot pass.
    """
    time_s = np.asarray(time_s, dtype=float)
    difference = (np.asarray(single_v, dtype=float) - np.asarray(quiet_v, dtype=float)) / 2
    if time_s.ndim != 1 or difference.shape != time_s.shape or time_s.size < 2:
        raise BlockError("pulse runs need matching time and value vectors")
    if not np.all(np.isfinite(difference)):
        raise BlockError("pulse run holds a non-finite sample")
    instants = bit_start_s + dt_s * np.arange(count)
    if instants[-1] > time_s[-1] or bit_start_s - ui_s < time_s[0]:
        raise BlockError("the run does not cover the pulse window")
    pulse = np.interp(instants, time_s, difference)
    reference = np.max(np.abs(pulse if reference_v is None else reference_v))
    early = np.abs(difference[(time_s > time_s[0]) & (time_s < bit_start_s)])
    if not reference > 0:
        raise BlockError("the pulse is zero everywhere")
    if early.size and np.max(early) > 0.02 * reference:
        raise BlockError(f"the runs differ by {np.max(early):.3g} V before the bit starts")
    return pulse


# ------------------------------------------------------------------------------
# Deck helpers
# ------------------------------------------------------------------------------
def wire_load(node):
    """Capacitance text of the receiver's estimated wire load on one of its nets."""
    text = (ROOT / "cells" / "hakro_rx.sp").read_text()
    found = re.findall(rf"(?im)^c\w*\s+{re.escape(node)}\s+vss\s+(\S+)\s*$", text)
    if len(found) != 1:
        raise BlockError(f"hakro_rx.sp holds {len(found)} wire loads on {node}, one expected")
    return found[0]


def code_sources(codes, vdd):
    """Static code levels through 1 kohm, codes as {pin: 0 or 1}."""
    lines = []
    for pin, level in codes.items():
        if level not in (0, 1):
            raise BlockError(f"code pin {pin} must be 0 or 1, got {level}")
        lines.append(f"v{pin} {pin}_src 0 {level * vdd:g}")
        lines.append(f"r{pin} {pin}_src {pin} 1k")
    return lines


def ring_codes(band, fine, prefix=("band", "fine")):
    ring_table.code_bits(band, ring_table.BAND_BITS)
    ring_table.code_bits(fine, ring_table.FINE_BITS)
    codes = {f"{prefix[0]}{bit}": (band >> bit) & 1 for bit in range(ring_table.BAND_BITS)}
    codes.update({f"{prefix[1]}{bit}": (fine >> bit) & 1 for bit in range(ring_table.FINE_BITS)})
    return codes


def read_wrdata(path, columns):
    """Time and values of a wrdata file with one time scale and no names."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BlockError(f"no waveform {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BlockError(f"unreadable waveform {path}: {error}") from None
    if data.shape[1] != columns or data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise BlockError(f"waveform {path} has shape {data.shape} or a non-finite sample")
    return data


# ------------------------------------------------------------------------------
# Front end
# ------------------------------------------------------------------------------
def measure_front(corner, folder, rate_bps):
    tokens = {"HEADER": corner.header, "NETLIST": corner.netlist, "WIRE": front_wire()}
    log = run_deck(render("front.sp", tokens), folder, "front")
    values = figures(log, ["smp_cm_v", "front_noise_v"])
    table = read_table(pathlib.Path(folder) / "front_ac.txt")
    for name in ("frequency", "pad_diff", "amp_diff", "smp_diff"):
        if name not in table:
            raise BlockError(f"front_ac.txt lacks {name}")
    fitted = front_response(table["frequency"].real, table["pad_diff"], table["amp_diff"], table["smp_diff"],
                            rate_bps)
    return {**fitted, **values}


def front_wire():
    return "\n".join(f"cw_{node} {node} 0 {wire_load(node)}" for node in ("amp_p", "amp_n", "smp_p", "smp_n"))


def measure_limits(corner, folder, swing_v=0.6):
    tokens = {"HEADER": corner.header, "NETLIST": corner.netlist, "SWING": f"{swing_v:g}", "WIRE": front_wire()}
    run_deck(render("limit.sp", tokens), folder, "limit")
    table = read_table(pathlib.Path(folder) / "limit_tran.txt")
    for name in ("pad_diff", "amp_diff", "smp_diff"):
        if name not in table:
            raise BlockError(f"limit_tran.txt lacks {name}")
    pad, amp, smp = (np.real(table[name]) for name in ("pad_diff", "amp_diff", "smp_diff"))
    if np.max(np.abs(pad)) < 0.8 * swing_v:
        raise BlockError(f"the pads reached only {np.max(np.abs(pad)):.3g} V of the {swing_v:g} V sweep")
    amp_large, amp_limit = tanh_limit(pad, amp)
    buf_large, buf_limit = tanh_limit(amp, smp)
    return {"amp_limit_v": amp_limit, "amp_large_gain": amp_large, "buf_limit_v": buf_limit,
            "buf_large_gain": buf_large, "amp_peak_v": float(np.max(np.abs(amp))),
            "buf_peak_v": float(np.max(np.abs(smp)))}


# ------------------------------------------------------------------------------
# Sampler
# ------------------------------------------------------------------------------
def measure_sampler(corner, folder, common_mode_v):
    wire = [f"cw_smp_p inp 0 {wire_load('smp_p')}", f"cw_smp_n inn 0 {wire_load('smp_n')}"]
    tokens = {"HEADER": corner.header, "NETLIST": corner.netlist, "VCM": f"{common_mode_v:.6g}",
              "WIRE": "\n".join(wire), "EARLY": f"{APERTURE_SPAN_S[0]:g}", "LATE": f"{APERTURE_SPAN_S[1]:g}"}
    log = run_deck(render("sampler.sp", tokens), folder, "sampler")
    names = ["sampler_threshold_high_v", "sampler_threshold_low_v", "sampler_t10_s", "sampler_t90_s",
             "sampler_clock_s", "sampler_gm_int", "sampler_clk_to_q_s"]
    values = figures(log, names)
    high, low = values["sampler_threshold_high_v"], values["sampler_threshold_low_v"]
    margin = 5e-12
    if not (APERTURE_SPAN_S[0] + margin < values["sampler_t10_s"] < values["sampler_t90_s"]
            < APERTURE_SPAN_S[1] - margin):
        raise BlockError(f"the sampling function ({values['sampler_t10_s']:g} to {values['sampler_t90_s']:g} s) "
                         f"is not inside the searched span {APERTURE_SPAN_S}")
    return {
        "sampler_systematic_offset_v": -(high + low) / 2,
        "sampler_memory_v": high - low,
        "sampler_aperture_s": aperture(values["sampler_t10_s"], values["sampler_t90_s"]),
        "sampler_noise_v": sampler_noise(values["sampler_gm_int"], corner.temp_c),
        "sampler_window_s": (values["sampler_t10_s"] - values["sampler_clock_s"],
                             values["sampler_t90_s"] - values["sampler_clock_s"]),
        "sampler_clk_to_q_s": values["sampler_clk_to_q_s"],
    }


# ------------------------------------------------------------------------------
# Receiver timing
# ------------------------------------------------------------------------------
TIMING_PROBES = ["v(xrx.p0)", "v(xrx.p180)", "v(xrx.xring.vtop)", "v(xrx.ck0)", "v(xrx.ck90)", "v(xrx.ck180)",
                 "v(xrx.ck270)", "v(ck312)", "v(ck156)", "v(ck78)"] + [f"v(q{index})" for index in range(16)]


def timing_deck(corner, rate_bps, band, fine, kp=1):
    ui_s = 1 / rate_bps
    bits = prbs.bits("prbs7", int(TIMING_STOP_S / ui_s) + 2)
    points = pwl.nrz_points(bits, ui_s, start_s=2e-9)
    data = [pwl.pwl_line("vdatp", "src_p", "cm_p", points, scale=0.15),
            pwl.pwl_line("vdatn", "src_n", "cm_n", points, scale=-0.15)]
    codes = ring_codes(band, fine)
    codes.update({"kp1": (kp >> 1) & 1, "kp0": kp & 1})
    vdd = corner.vdd
    lines = code_sources(codes, vdd) + [
        f"ven en_src 0 pwl(0 0 1n 0 1.05n {vdd:g})", "ren en_src en 1k", "rpup pup 0 1k", "rpdn pdn 0 1k",
    ]
    tokens = {**corner_tokens(corner), "DATA": "\n".join(data), "CODES": "\n".join(lines),
              "STOP": f"{TIMING_STOP_S:g}", "SAVE": " ".join(TIMING_PROBES), "KIT_CELLS": kit_cells()}
    return render("timing.sp", tokens)


def timing_figures(time_s, wave, vdd, enable_s=1e-9):
    """Clock tree, quarters, divider, deserialiser and start figures of one receiver run."""
    low, high = TIMING_WINDOW_S
    half = vdd / 2

    def rising(name, level=half, window=(low, high)):
        edges = ring_table.rising_crossings(time_s, wave[name], level)
        return edges[(edges >= window[0]) & (edges <= window[1])]

    # ring node to sampler clock pin
    inside = (time_s >= low) & (time_s <= high)
    node = wave["v(xrx.p0)"]
    node_level = 0.5 * (np.max(node[inside]) + np.min(node[inside]))
    ck0 = rising("v(xrx.ck0)", window=(low - 2e-9, TIMING_STOP_S))
    period = float(np.median(np.diff(ck0)))
    tree = edge_delays(rising("v(xrx.p0)", node_level), ck0[(ck0 >= low) & (ck0 <= high)], period / 2)

    # sampler clock quarters
    quarters = quarter_positions([rising(f"v(xrx.ck{phase})") for phase in (0, 90, 180, 270)])

    # divider outputs after ck0
    divider = [float(np.mean(edge_delays(ck0, rising(name), period))) for name in ("v(ck312)", "v(ck156)", "v(ck78)")]

    # deserialiser word after ck156
    ck156 = ring_table.rising_crossings(time_s, wave["v(ck156)"], half)
    changes = np.concatenate([crossings_both(time_s, wave[f"v(q{index})"], half) for index in range(16)])
    changes = changes[(changes >= low) & (changes <= TIMING_STOP_S)]
    deser = edge_delays(ck156, changes, 4 * period)
    deser_ck0 = edge_delays(ck0, changes, period)

    # start
    difference = wave["v(xrx.p0)"] - wave["v(xrx.p180)"]
    start = ring_table.start_time(time_s, difference, enable_s)
    top = wave["v(xrx.xring.vtop)"]
    return {
        "clk_tree_s": float(np.mean(tree)),
        "quad_error_s": [float(value) for value in quarters],
        "div_delay_s": divider,
        "deser_delay_s": float(np.mean(deser)),
        "deser_delay_spread_s": float(np.max(deser) - np.min(deser)),
        "deser_ck0_delay_s": float(np.mean(deser_ck0)),
        "ring_start_s": start,
        "ring_hz": 1 / period,
        "ring_vtop_v": float(np.mean(top[inside])),
    }


def measure_timing(corner, folder, rate_bps, band, fine):
    run_deck(timing_deck(corner, rate_bps, band, fine), folder, "timing")
    time_s, wave = raw.read_raw(pathlib.Path(folder) / "timing.raw", [name.lower() for name in TIMING_PROBES])
    return timing_figures(time_s, wave, corner.vdd)


# ------------------------------------------------------------------------------
# Proportional steps
# ------------------------------------------------------------------------------
def ring_level_lines():
    """The ring and clock buffer instances of the receiver's top level, one line each."""
    joined = []
    for line in (ROOT / "cells" / "hakro_rx.sp").read_text().splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.strip())
    found = [line for line in joined if line[:1].lower() == "x" and line.split()[-1] in ("ring", "clk_buf")]
    kinds = [line.split()[-1] for line in found]
    if kinds.count("ring") != 1 or kinds.count("clk_buf") != len(ring_table.PHASES):
        raise BlockError(f"hakro_rx.sp holds {kinds.count('ring')} ring and {kinds.count('clk_buf')} clk_buf "
                         f"instances, 1 and {len(ring_table.PHASES)} expected")
    return found


def prop_schedule():
    """Code events (time, pup, pdn, kp) and the edges of the proportional deck.

    Each kp from 0 to 3 gets a block: kp is set, and PROP_LEAD_S later pup
    rises, pup falls as pdn rises, and pdn falls, each level held
    PROP_HOLD_S. Edges are listed as (time, kp, kind) with kind "kp" (a kp
    change alone), "up", "across" or "release".
    """
    events = [(0.0, 0, 0, 0)]
    edges = []
    time = PROP_FIRST_S
    for kp in range(4):
        events.append((time, 0, 0, kp))
        if kp:
            edges.append((time, kp, "kp"))
        time += PROP_LEAD_S
        for kind, pup, pdn in (("up", 1, 0), ("across", 0, 1), ("release", 0, 0)):
            events.append((time, pup, pdn, kp))
            edges.append((time, kp, kind))
            time += PROP_HOLD_S
    return events, edges, time


def prop_deck(corner, band, fine):
    events, _, stop_s = prop_schedule()
    vdd = corner.vdd
    lines = code_sources(ring_codes(band, fine), vdd)
    lines += [f"ven en_src 0 pwl(0 0 {PROP_ENABLE_S:g} 0 {PROP_ENABLE_S + PROP_EDGE_S:g} {vdd:g})",
              "ren en_src en 1k"]
    pins = {"pup": lambda event: event[1], "pdn": lambda event: event[2],
            "kp1": lambda event: (event[3] >> 1) & 1, "kp0": lambda event: event[3] & 1}
    for pin, level in pins.items():
        points = [(0.0, level(events[0]))]
        for event in events[1:]:
            if level(event) != points[-1][1]:
                points += [(event[0], points[-1][1]), (event[0] + PROP_EDGE_S, level(event))]
        text = " ".join(f"{t:.6g} {value * vdd:g}" for t, value in points)
        lines += [f"v{pin} {pin}_src 0 pwl({text})", f"r{pin} {pin}_src {pin} 1k"]
    tokens = {**corner_tokens(corner), "CODES": "\n".join(lines), "RING": "\n".join(ring_level_lines()),
              "STOP": f"{stop_s:g}", "STEP": f"{PROP_STEP_S:g}"}
    return render("prop.sp", tokens)


def settling_fit(half_periods_s, edge_s, window_s, taus_s=None):
    """Settled frequency and decaying tail of a ring after a code edge.

    Over window_s (from, to), both after the edge, the half periods count as
    n(t) = a + 2 f s - 2 k tau exp(-s / tau) + r odd, s = t - edge: the ring
    runs at f once a tail k exp(-s / tau) has gone, and a is the count its
    settled line gives at the edge. r is the offset between rising and falling
    crossings. a, f, k and r are linear and tau is searched on a grid.
    """
    times = np.asarray(half_periods_s, dtype=float)
    if times.ndim != 1 or np.any(np.diff(times) <= 0) or not np.all(np.isfinite(times)):
        raise BlockError("crossing times must rise and be finite")
    inside = np.flatnonzero((times >= window_s[0]) & (times <= window_s[1]))
    if window_s[0] < edge_s or inside.size < 10:
        raise BlockError(f"too few crossings after the edge at {edge_s:g} s")
    count = inside.astype(float)
    since = times[inside] - edge_s
    odd = inside % 2
    best = None
    for tau in PROP_TAUS_S if taus_s is None else np.asarray(taus_s, dtype=float):
        design = np.column_stack([np.ones(inside.size), 2 * since, -2 * tau * np.exp(-since / tau), odd])
        solution, *_ = np.linalg.lstsq(design, count, rcond=None)
        residual = float(np.sum((design @ solution - count) ** 2))
        if best is None or residual < best[0]:
            best = (residual, float(tau), solution)
    residual, tau, (settled, frequency, tail, _) = best
    return {"count": float(settled), "hz": float(frequency), "tail_hz": float(tail), "tau_s": tau,
            "rms_s": math.sqrt(residual / inside.size) / (2 * frequency)}


def prop_figures(time_s, difference):
    """Up and down steps of each kp, the ring's response to them, and the 10% settling of kp = 1.

    Each level is fitted from PROP_SKIP_S after its edge to the next edge. A
    step's lag is how much later its settled line lies than an ideal step at
    the edge would put it, negative where the ring overshoots. The model's
    response, a jump of j times the step that settles with tau, leaves the
    lag (1 - j) tau, so each kp's j follows from its edges' lag and tau.
    """
    _, edges, stop_s = prop_schedule()
    halves = crossings_both(time_s, difference)
    if halves.size == 0 or halves[-1] < stop_s - PROP_HOLD_S / 2:
        raise BlockError("the ring stopped before the end of the proportional deck")
    ends = [edge[0] for edge in edges[1:]] + [stop_s]
    levels = [settling_fit(halves, edge[0], (edge[0] + (PROP_KP_SKIP_S if edge[2] == "kp" else PROP_SKIP_S), end))
              for edge, end in zip(edges, ends)]
    first = settling_fit(halves, PROP_ENABLE_S, (PROP_FIT_FROM_S, edges[0][0]))
    rising = ring_table.rising_crossings(time_s, difference)
    periods = np.diff(rising)

    up, down, closure, lags, taus, settle = [], [], [], [], [], []
    for kp in range(4):
        rise = [index for index, edge in enumerate(edges) if edge[1:] == (kp, "up")][0]
        low = levels[rise - 1]["hz"] if rise else first["hz"]
        high, under, back = (levels[index]["hz"] for index in range(rise, rise + 3))
        up.append((high - low) / low * 1e6)
        down.append((low - under) / low * 1e6)
        closure.append((back - low) / low * 1e6)

        # lag of each edge against an ideal step, weighted by its step squared
        lag, weight = 0.0, 0.0
        for index in range(rise, rise + 3):
            before = levels[index - 1] if index else first
            start = edges[index - 1][0] if index else PROP_ENABLE_S
            edge = edges[index][0]
            level = levels[index]
            change = level["hz"] - before["hz"]
            if abs(change) < 1e-6 * before["hz"]:
                raise BlockError(f"the {edges[index][2]} edge of kp = {kp} did not move the ring")
            at_edge = before["count"] + 2 * before["hz"] * (edge - start)
            lag += (level["count"] - at_edge) / (2 * (before["hz"] - level["hz"])) * change ** 2
            weight += change ** 2
            taus.append(level["tau_s"])

            # 10% settling of the edges that switch one group, as ring_prop takes it
            if kp == 1 and edges[index][2] != "across":
                after = (rising[1:] > edge) & (rising[1:] <= ends[index])
                moving = np.abs(1 / periods[after] - level["hz"]) > 0.1 * abs(change)
                if moving.size == 0 or moving[-1]:
                    raise BlockError(f"the {edges[index][2]} edge of kp = 1 is not within 10% before the next")
                settle.append(float(rising[1:][after][moving].max() - edge) if np.any(moving) else 0.0)
        lags.append(lag / weight)

    tau = float(np.median(taus))
    return {"prop_up_ppm": up, "prop_down_ppm": down, "prop_closure_ppm": closure,
            "prop_tau_s": tau, "prop_taus_s": taus, "prop_lag_s": lags,
            "prop_jump": [1 - lag / tau for lag in lags],
            "prop_fit_rms_s": max(level["rms_s"] for level in levels + [first]),
            "prop_hz": first["hz"], "prop_settle10_s": max(settle)}


def measure_prop(corner, folder, band, fine):
    log, cpu_s = run_deck_timed(prop_deck(corner, band, fine), folder, "prop")
    data = read_wrdata(pathlib.Path(folder) / "prop.txt", 2)
    found = prop_figures(data[:, 0], data[:, 1])
    counts = run_counts(log)
    found["prop_points"] = counts["points"]
    found["prop_iterations"] = counts["iterations"]
    found["prop_cpu_s"] = cpu_s
    return found


def run_counts(log):
    """Transient time points and Newton iterations from the rusage lines of a log."""
    counts = {}
    for key, label in (("points", "Transient timepoints"), ("iterations", "Transient iterations")):
        found = re.findall(rf"^{label} = (\d+)$", log, re.MULTILINE)
        if len(found) != 1:
            raise BlockError(f"the log holds {len(found)} lines of {label}, one expected")
        counts[key] = int(found[0])
    return counts


# ------------------------------------------------------------------------------
# Ring supply noise and temperature
# ------------------------------------------------------------------------------
def measure_dac_noise(corner, folder, fine, vtop_v, span=8):
    other = fine + span if fine + span <= ring_table.FINE_MAX else fine - span
    codes = {f"fa{bit}": (fine >> bit) & 1 for bit in range(ring_table.FINE_BITS)}
    codes.update({f"fb{bit}": (other >> bit) & 1 for bit in range(ring_table.FINE_BITS)})
    tokens = {"HEADER": corner.header, "NETLIST": corner.netlist, "CODES": "\n".join(code_sources(codes, corner.vdd)),
              "VTOP": f"{vtop_v:.6g}", "SPAN": span}
    log = run_deck(render("dac_noise.sp", tokens), folder, "dac_noise")
    values = figures(log, ["dac_a", "dac_b"])
    spectrum = read_table(pathlib.Path(folder) / "dac_noise.txt")
    if "onoise_spectrum" not in spectrum:
        raise BlockError("dac_noise.txt lacks onoise_spectrum")
    frequency = spectrum["frequency"].real

    def density(at_hz):
        return gain_at(frequency, spectrum["onoise_spectrum"].real, at_hz)

    current, other_current = values["dac_a"], values["dac_b"]
    if not current > 0:
        raise BlockError(f"the DAC sinks {current:g} A instead of sourcing it")
    return {"dac_a": current, "dac_per_code_a": (other_current - current) / (other - fine),
            "dac_noise_1mhz": density(1e6), "dac_noise_10mhz": density(10e6)}


def measure_ring_temperature(corner, folder, band, fine, stop_s=12e-9, window=(4e-9, 12e-9)):
    codes = ring_codes(band, fine)
    codes.update({"pup": 0, "pdn": 0, "kp1": 0, "kp0": 0})
    lines = code_sources(codes, corner.vdd) + [f"ven en_src 0 pwl(0 0 1n 0 1.05n {corner.vdd:g})", "ren en_src en 1k"]
    cold, hot = corner.temp_c - TEMP_STEP_C, corner.temp_c + TEMP_STEP_C
    tokens = {**corner_tokens(corner), "CODES": "\n".join(lines), "COLD": f"{cold:g}", "HOT": f"{hot:g}",
              "STOP": f"{stop_s:g}"}
    run_deck(render("ring_temp.sp", tokens), folder, "ring_temp")
    found = []
    for name in ("ring_cold.txt", "ring_hot.txt"):
        data = read_wrdata(pathlib.Path(folder) / name, 2)
        found.append(ring_table.window_frequencies(data[:, 0], data[:, 1], [window[0]], window[1] - window[0])[0])
    middle = 0.5 * (found[0] + found[1])
    return {"ring_tc_per_c": (found[1] - found[0]) / (middle * (hot - cold)), "ring_temp_hz": middle}


# ------------------------------------------------------------------------------
# Channel pulses
# ------------------------------------------------------------------------------
def measure_pulses(corner, folder, rate_bps, channel, start_s=1e-9):
    ui_s = 1 / rate_bps
    dt_s = ui_s / PULSE_STEPS_PER_UI
    count = PULSE_UI * PULSE_STEPS_PER_UI
    low = [0] * (PULSE_LEAD_BITS + 1 + PULSE_UI + 1)
    single = list(low)
    single[PULSE_LEAD_BITS] = 1
    bit_start = start_s + PULSE_LEAD_BITS * ui_s
    stop_s = start_s + len(low) * ui_s
    sources = [pwl.pwl_line("vlow", "low", "0", pwl.nrz_points(low, ui_s, start_s=start_s)),
               pwl.pwl_line("vsingle", "single", "0", pwl.nrz_points(single, ui_s, start_s=start_s))]
    params = " ".join(f"{key}={value}" for key, value in sorted(dict(channel).items()))
    tokens = {**corner_tokens(corner), "CHANNEL": params, "SOURCES": "\n".join(sources),
              "STEP": f"{dt_s:g}", "STOP": f"{stop_s:g}"}
    run_deck(render("pulses.sp", tokens), folder, "pulses")
    names = [f"v({copy}_{side})" for copy in ("quiet", "victim", "first", "second") for side in ("p", "n")]
    time_s, wave = raw.read_raw(pathlib.Path(folder) / "pulses.raw", names)

    def pads(copy):
        return wave[f"v({copy}_p)"] - wave[f"v({copy}_n)"]

    quiet = pads("quiet")
    victim = pulse_from(time_s, pads("victim"), quiet, bit_start, ui_s, dt_s, count)
    pulses = {"pulse_victim": victim}
    for name, copy in (("pulse_fext1", "first"), ("pulse_fext2", "second")):
        pulses[name] = pulse_from(time_s, pads(copy), quiet, bit_start, ui_s, dt_s, count, reference_v=victim)
    tail = np.max(np.abs(victim[-PULSE_STEPS_PER_UI:]))
    if tail > 0.01 * np.max(np.abs(victim)):
        raise BlockError(f"the victim pulse is still {tail:.3g} V after {PULSE_UI} UI")
    return dt_s, pulses
