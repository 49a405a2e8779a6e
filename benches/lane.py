#!/usr/bin/env python3
# ==============================================================================
# lane.py  receive lane bench: starting codes, then transistor lane
# ==============================================================================
import argparse
import os
import pathlib
import re
import resource
import subprocess
import sys
import time
from dataclasses import dataclass, field

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches" / "cosim"))

import gates  # noqa: E402
from hakro import bits, energy, eye, prbs, pwl, raw, ring_table  # noqa: E402

KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
LOOP_TOP = "lane_loop"

# ------------------------------------------------------------------------------
# Timeline
# ------------------------------------------------------------------------------
EN_S          = 1e-9            # ring enable edge
DATA_S        = 2e-9            # far end leaves its balanced start
CHECK_S       = (12e-9, 24e-9)  # ring frequency check, loop held in reset
RESET_S       = 24e-9           # loop reset release
ACQ_CYCLES    = 25              # ck156 cycles of acquisition (200 UI)
SKIP_BITS     = 32              # compare window opens this many bits after tracking
MIN_BITS      = 254
EXTRA_BITS    = 280             # bits simulated after the window opens
TAIL_A        = 6e-3            # bench driver tail
# A 25 ps step ran the ring about 380 ppm slow against the 5 ps table, and
# 10 ps about 200 ppm, at no more CPU time over 100 ns of the typical deck.
MAX_STEP_S    = 10e-12          # largest time step
PRBS7_BITS    = 127
# Channel instances: -26 dB is the channel as built. The -20 dB variant takes a
# 50 mm package with stronger inductive lane coupling and thinner on-die loss,
# which keeps the victim at 3.95 dB and gives -19.99 dB of FEXT at 625 MHz.
CHANNELS = {
    26: {},
    20: {"pkg_mm": 50, "kl_lane": 0.52, "kc_lane": 0.0, "die_r": 4.4},
}
# Longest package trace that signoff sim --at pkg_mm may set
MAX_PKG_MM = 200

# Lines of an ngspice log that void a lane. The last two mean that a
# co-simulated loop lost step with the analog solver.
LOG_FAILURES = ("error", "timestep too small", "behind vtime", "time reversal")


@dataclass(frozen=True)
class Settings:
    rate: float = 1.25e9
    crosstalk_db: int = 26
    aggressor_phase_ui: float = 0.0
    victim_tail_a: float = TAIL_A
    data_delay_ui: float = 0.0
    data_ppm: float = 0.0
    pkg_mm: float | None = None     # package trace; None keeps the channel's own length

    @property
    def ui_s(self):
        return 1.0 / self.rate

    @property
    def far_ui_s(self):
        """Bit time of the far-end drivers, which run data_ppm fast of the reference."""
        return self.ui_s / (1 + self.data_ppm * 1e-6)

    @property
    def data_s(self):
        """Time at which the far end leaves its balanced start."""
        return DATA_S + self.data_delay_ui * self.ui_s

    @property
    def channel(self):
        if self.pkg_mm is None:
            return CHANNELS[self.crosstalk_db]
        return {**CHANNELS[self.crosstalk_db], "pkg_mm": f"{self.pkg_mm:g}"}


@dataclass(frozen=True)
class StartCodes:
    band: int
    fine: int
    table_hz: float          # the model's ring frequency at these codes
    step_hz: float           # the model's fine step at these codes
    eye_v: float = float("nan")      # the model's eye heights, sampler inputs
    amp_eye_v: float = float("nan")  # and amplifier outputs, aggressors aligned


@dataclass
class Clock:
    """CPU time of this script's children and wall time, by step."""
    cpu_s: dict = field(default_factory=dict)
    wall_s: dict = field(default_factory=dict)

    def start(self):
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        return used.ru_utime + used.ru_stime, time.monotonic()

    def stop(self, name, mark):
        cpu_s, wall_s = self.start()
        self.cpu_s[name] = cpu_s - mark[0]
        self.wall_s[name] = wall_s - mark[1]


def corner():
    env = os.environ
    need = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VDD_TX"]
    missing = [name for name in need if not env.get(name)]
    if missing:
        raise SystemExit(f"lane: missing {', '.join(missing)}; run it through signoff")
    return {
        "header": pathlib.Path(env["SIGNOFF_HEADER"]),
        "netlist": pathlib.Path(env["SIGNOFF_NETLIST"]),
        "dir": pathlib.Path(env["SIGNOFF_DIR"]),
        "vdd": float(env["SIGNOFF_VDD"]),
        "vdd_tx": float(env["SIGNOFF_VDD_TX"]),
        "name": env.get("SIGNOFF_CORNER", "unknown"),
    }


def emit(name, value):
    print(f"{name} = {value:.6g}", flush=True)


# ------------------------------------------------------------------------------
# Loop netlist
# ------------------------------------------------------------------------------
def loop_sources():
    """Every RTL file and the co-simulation wrapper; synthesis keeps the wrapper's hierarchy."""
    return sorted((ROOT / "rtl").glob("*.sv")) + [ROOT / "benches" / "cosim" / "lane_loop.sv"]


def build_loop(folder):
    """The loop RTL synthesised to XSPICE gates and flops in the run folder.

    XSPICE's own digital models are backed up with a rejected analog step,
    which d_cosim cannot do, so the loop never loses step with the solver.
    Returns the delay of the netlist's longest path, flop included.
    """
    try:
        gates.write_subckt(loop_sources(), LOOP_TOP, folder, {"ACQ_CYCLES": ACQ_CYCLES}, name="lane_loop")
        depth = gates.longest_path(folder / f"{LOOP_TOP}.json", LOOP_TOP)
    except gates.GateError as error:
        raise SystemExit(f"lane: loop netlist: {error}") from None
    return (depth + 2) * gates.GATE_DELAY_S


def bridge_times(time_s, crossings_s):
    """Time points at or after each crossing, where an adc_bridge posts its event."""
    time_s = np.asarray(time_s, dtype=float)
    index = np.searchsorted(time_s, np.asarray(crossings_s, dtype=float), side="left")
    return time_s[index[index < time_s.size]]


def clock_skew(fast_s, slow_s):
    """Least time from a ck156 rise to the ck78 rise that follows it."""
    fast_s = np.asarray(fast_s, dtype=float)
    slow_s = np.asarray(slow_s, dtype=float)
    slow_s = slow_s[slow_s > fast_s[0]] if fast_s.size else slow_s
    if fast_s.size < 2 or slow_s.size < 2:
        raise ValueError("ck156 and ck78 need two rises each")
    before = fast_s[np.searchsorted(fast_s, slow_s) - 1]
    return float(np.min(slow_s - before))


def edge_margin(changes_s, edges_s):
    """Least distance from a change to the nearest clock edge."""
    changes_s = np.asarray(changes_s, dtype=float)
    edges_s = np.sort(np.asarray(edges_s, dtype=float))
    if changes_s.size == 0 or edges_s.size == 0:
        raise ValueError("no changes or no clock edges")
    after = np.clip(np.searchsorted(edges_s, changes_s), 0, edges_s.size - 1)
    before = np.clip(after - 1, 0, edges_s.size - 1)
    return float(np.min(np.minimum(np.abs(changes_s - edges_s[after]), np.abs(changes_s - edges_s[before]))))


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def bus(name, width):
    return " ".join(f"{name}{index}" for index in reversed(range(width)))


def code_lines(name, value, width):
    """Static code bits through one kit inverter each on vdd_logic."""
    lines = []
    for index in range(width):
        level = "vss" if (value >> index) & 1 else "vdd_logic"
        lines.append(f"xcode_{name}{index} {level} vss vss vdd_logic vdd_logic {name}{index} sky130_fd_sc_hd__inv_1")
    return lines


def driver_lines(label, sequence, ui_s, start_s, out_p, out_n, tail_a=TAIL_A):
    points = pwl.nrz_points(sequence, ui_s, start_s=start_s)
    return [
        pwl.pwl_line(f"vctrl_{label}", f"ctrl_{label}", "0", points),
        f"xdrv_{label} {out_p} {out_n} ctrl_{label} vdd_tx txdrv itail={tail_a:.6g}",
    ]


def loop_lines(fine_init):
    digital_in = ["d_ck156", "d_ck78", "d_rst"] + [f"d_q{index}" for index in reversed(range(16))]
    ties = ["d_one" if (fine_init >> index) & 1 else "d_zero" for index in reversed(range(7))]
    outs = ["pup", "pdn", "kp1", "kp0"] + [f"fine{index}" for index in reversed(range(7))]
    lines = [
        "ain [ck156 ck78 rst " + bus("q", 16) + "] [" + " ".join(digital_in) + "] to_logic",
        ".model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p",
        "aone d_one tie_high",
        "azero d_zero tie_low",
        ".model tie_high d_pullup",
        ".model tie_low d_pulldown",
        "xloop " + " ".join(digital_in + ties),
        "+ " + " ".join(f"d_{name}" for name in outs) + " d_tracking lane_loop",
        "aout [" + " ".join(f"d_{name}" for name in outs) + "] [" +
        " ".join(f"{name}_bar" for name in outs) + "] to_inverted",
        "atrack [d_tracking] [tracking] to_analog",
        ".model to_inverted dac_bridge out_low={vdd} out_high=0 t_rise=20p t_fall=20p",
        ".model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=20p t_fall=20p",
    ]
    # The bridge inverts, so one kit inverter on the logic supply restores each code.
    for name in outs:
        lines.append(f"x{name}_drive {name}_bar vss vss vdd_logic vdd_logic {name} sky130_fd_sc_hd__inv_1")
    return lines


PROBES = ["v(pad_p)", "v(pad_n)", "v(xrx.amp_p)", "v(xrx.amp_n)", "v(xrx.smp_p)", "v(xrx.smp_n)",
          "v(xrx.xamp.gnp)", "v(xrx.xamp.gnn)", "v(xrx.xamp.gpp)", "v(xrx.xamp.gpn)",
          "v(xrx.ck0)", "v(ck156)", "v(ck78)", "v(tracking)", "v(pup)", "v(pdn)", "i(vdd)", "i(vterm)"] + \
         [f"v(q{index})" for index in range(16)] + [f"v(fine{index})" for index in range(7)]


def write_deck(where, folder, codes, settings, stop_s, name="lane"):
    ui_s = settings.far_ui_s
    count = int(np.ceil((stop_s - settings.data_s) / ui_s)) + 2
    victim = prbs.bits("prbs7", count)
    first, second = prbs.aggressor_bits(count)
    aggressor_s = settings.data_s + settings.aggressor_phase_ui * ui_s
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    lines = [
        f"* HAKRO receive lane at corner {where['name']}",
        f".include {where['header']}",
        f".include {where['netlist']}",
        f".include {ROOT}/cells/clk_load.sp",
        f".include {ROOT}/cells/hakro_rx.sp",
        f".include {ROOT}/benches/lib/channel.sp",
        f".include {ROOT}/benches/lib/driver.sp",
        f".include {pdk}/{KIT_CELLS}",
        f".include {folder}/lane_loop.cir",
        f".param vdd={where['vdd']} vdd_tx={where['vdd_tx']}",
        "",
        "* KLU gives the same deserialised words as Sparse 1.3 in about 0.75 of its time",
        ".options klu",
        "",
        "* supplies and reference",
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
        "vlogic vdd_logic 0 {vdd}",
        "vtx vdd_tx 0 {vdd_tx}",
        "vbref bref 0 {vdd}",
        "iref bref iref 50u",
        "",
        "* far end, channel and aggressor terminations",
        *driver_lines("a1", first, ui_s, aggressor_s, "tx_a1p", "tx_a1n"),
        *driver_lines("v", victim, ui_s, settings.data_s, "tx_vp", "tx_vn", settings.victim_tail_a),
        *driver_lines("a2", second, ui_s, aggressor_s, "tx_a2p", "tx_a2n"),
        "xch tx_a1p tx_a1n tx_vp tx_vn tx_a2p tx_a2n far_a1p far_a1n pad_p pad_n far_a2p far_a2n channel " +
        " ".join(f"{key}={value}" for key, value in settings.channel.items()),
        "rfar_a1 far_a1p far_a1n 100",
        "rfar_a2 far_a2p far_a2n 100",
        "",
        "* receiver",
        "xrx pad_p pad_n iref en " + bus("band", 5) + " " + bus("fine", 7) + " pup pdn kp1 kp0 " +
        bus("q", 16) + " ck312 ck156 ck78 vdd vss hakro_rx",
        "",
        "* termination check",
        "xtermchk term_top vss rx_term",
        "vterm term_top 0 0.1",
        "",
        "* band code and enable from kit inverters on the logic supply",
        *code_lines("band", codes.band, 5),
        f"ven en_src 0 pwl(0 {where['vdd']} {EN_S} {where['vdd']} {EN_S + 50e-12} 0)",
        "xen en_src vss vss vdd_logic vdd_logic en sky130_fd_sc_hd__inv_1",
        f"vrst rst_src 0 pwl(0 0 {RESET_S} 0 {RESET_S + 60e-12} {where['vdd']})",
        "rrst rst_src rst 200",
        "",
        "* loop RTL as XSPICE gates",
        *loop_lines(codes.fine),
        "",
        "* XSPICE devices cut trtol from 7 to 1. At 2 the words and the ring",
        "* frequency hold (0.02%) at three quarters of the time points.",
        ".control",
        "set num_threads=1",
        "set xtrtol=2",
        "set filetype=binary",
        "save " + " ".join(PROBES),
        f"tran 5p {stop_s:.4g} 0 {MAX_STEP_S * 1e12:g}p",
        f"write {name}.raw",
        "rusage traniter tranpoints time",
        "quit",
        ".endc",
        ".end",
    ]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck, victim


def stop_time(settings):
    ui_s = settings.ui_s
    return RESET_S + (ACQ_CYCLES + 3) * 8 * ui_s + (SKIP_BITS + EXTRA_BITS) * ui_s


# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------
def log_failures(text):
    """Lines of an ngspice log that void the run."""
    return [line.strip() for line in text.splitlines()
            if any(word in line.lower() for word in LOG_FAILURES)]


def run_ngspice(deck, folder, log_name):
    with open(folder / log_name, "w") as log:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / log_name).read_text(errors="replace")
    bad = log_failures(text)
    if done.returncode != 0 or bad:
        raise SystemExit(f"lane: ngspice failed ({done.returncode}): {' | '.join(bad[:3])}")
    return text


def time_points(text):
    """Accepted transient time points from the rusage lines of a log."""
    found = re.findall(r"^Transient timepoints = (\d+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise SystemExit(f"lane: {len(found)} time point counts in the log, one expected")
    return int(found[0])


# ------------------------------------------------------------------------------
# Starting codes
# ------------------------------------------------------------------------------
def frequency(time_s, clock_v, threshold_v, window_s):
    edges = ring_table.rising_crossings(time_s, clock_v, threshold_v)
    edges = edges[(edges >= window_s[0]) & (edges <= window_s[1])]
    try:
        return 1.0 / ring_table.period_from_crossings(edges)
    except ring_table.RingTableError as error:
        raise SystemExit(f"lane: ring clock between {window_s[0]:g} and {window_s[1]:g} s: {error}") from None


def trained_codes(where, folder, settings):
    """Band and fine that the logic found on the model of this corner, with the model's figures there."""
    from hakro import model_bench
    try:
        found = model_bench.run(where, settings.rate, settings.channel, folder / "model", prefix="model_")
    except model_bench.BenchError as error:
        raise SystemExit(f"lane: model bench: {error}") from None
    if found.get("trained_lock") != 1:
        raise SystemExit("lane: the logic did not lock on the model, so there are no trained codes")
    return StartCodes(int(found["band"]), int(found["fine"]), found["ring_mhz_at_codes"] * 1e6,
                      found["step_mhz_at_codes"] * 1e6, found["eye_height_mv"] * 1e-3, found["amp_eye_mv"] * 1e-3)


# Figures of a model run that give the starting codes
CODE_FIGURES = ("trained_lock", "band", "fine", "ring_mhz_at_codes", "step_mhz_at_codes", "eye_height_mv",
                "amp_eye_mv")
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")


def corner_lines(header):
    """Lines of a sign-off header that fix the models, temperature and supplies."""
    keep = (".include", ".lib", ".temp", ".param vdd=", ".param vdd_tx=")
    return sorted(line.strip() for line in header.splitlines() if line.strip().lower().startswith(keep))


def codes_from_log(text):
    """StartCodes from the figures that a model bench printed (command.log)."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match and match.group(1) in CODE_FIGURES:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ValueError(f"garbled figure line {line.strip()!r}") from None
    missing = [name for name in CODE_FIGURES if name not in found]
    if missing:
        raise ValueError(f"the model run printed no {', '.join(missing)}")
    if found["trained_lock"] != 1:
        raise ValueError("the logic did not lock on the model, so there are no trained codes")
    return StartCodes(int(found["band"]), int(found["fine"]), found["ring_mhz_at_codes"] * 1e6,
                      found["step_mhz_at_codes"] * 1e6, found["eye_height_mv"] * 1e-3, found["amp_eye_mv"] * 1e-3)


def reused_codes(where, run_folder):
    """Starting codes of a model bench's run folder, which must be of this lane's corner."""
    run_folder = pathlib.Path(run_folder)
    try:
        theirs = (run_folder / "header.spice").read_text()
        ours = where["header"].read_text()
        codes = codes_from_log((run_folder / "command.log").read_text(errors="replace"))
    except (OSError, ValueError) as error:
        raise SystemExit(f"lane: codes from {run_folder}: {error}") from None
    if corner_lines(theirs) != corner_lines(ours):
        raise SystemExit(f"lane: the model run in {run_folder} is not of corner {where['name']}")
    return codes


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------
def eye_error_pct(model_v, measured_v):
    """Magnitude of the model's eye height error against the transistors, in %."""
    if not (np.isfinite(model_v) and np.isfinite(measured_v)):
        raise ValueError("eye heights must be finite")
    if not measured_v > 0:
        raise ValueError(f"the measured eye is shut ({measured_v * 1e3:.3g} mV), so no error can be taken")
    return abs(model_v - measured_v) / measured_v * 100


def gate_offset(time_s, gate_v, pad_v, start_s, ui_s, bits_=PRBS7_BITS):
    """Baseline shift of the coupled gates against the pads, over one pattern period.

    gate_v and pad_v are differential. The coupling passes the data to the
    gates almost unchanged, so the mean difference over a whole PRBS7 period
    is the charge left on the coupling capacitors.
    """
    window_s = (start_s, start_s + bits_ * ui_s)
    return energy.mean_over(time_s, np.asarray(gate_v) - np.asarray(pad_v), window_s)


def fine_codes(instants_s, time_s, fine_v, threshold_v):
    """Fine code at the given instants from the seven code lines, fine0 first."""
    fine_v = np.asarray(fine_v, dtype=float)
    if fine_v.ndim != 2 or fine_v.shape[0] != 7 or fine_v.shape[1] != np.size(time_s):
        raise ValueError("need seven fine waveforms as long as the time vector")
    levels = np.array([np.interp(instants_s, time_s, line) for line in fine_v])
    weights = 1 << np.arange(7)
    return ((levels > threshold_v) * weights[:, None]).sum(axis=0)


def lane_eyes(time_s, wave, ui_s, span, victim, data_s=DATA_S):
    """Eyes at the pads, the amplifier outputs and the sampler inputs, folded on the far end's bit time."""
    places = {"pad": ("v(pad_p)", "v(pad_n)"), "amp": ("v(xrx.amp_p)", "v(xrx.amp_n)"),
              "smp": ("v(xrx.smp_p)", "v(xrx.smp_n)")}
    eyes = {}
    for place, (positive, negative) in places.items():
        diff = wave[positive] - wave[negative]
        eyes[place] = eye.measure_eye(time_s, diff, ui_s, span, victim, search_s=(data_s, data_s + 3e-9))
    return eyes


def measure(where, folder, victim, settings, codes, loop_path_s):
    """Figures of the lane run in folder."""
    ui_s = settings.ui_s
    time_s, wave = raw.read_raw(folder / "lane.raw")
    vdd = where["vdd"]

    # The gates follow the RTL only where every input change and launching
    # edge reaches them further from the capturing edge than their longest
    # path. ck78 rises capture what ck156 rises launch, and ck156 falls take
    # the votes from q. The bridges see each crossing at the next time point.
    def seen(name, sign=1):
        crossings = bits.rising_crossings(time_s, sign * wave[name], sign * vdd / 2)
        return bridge_times(time_s, crossings[crossings > RESET_S])

    skew_s = clock_skew(seen("v(ck156)"), seen("v(ck78)"))
    changes = np.concatenate([seen(f"v(q{index})", sign) for index in range(16) for sign in (1, -1)])
    hold_s = edge_margin(changes, seen("v(ck156)", -1))
    emit("ck78_skew_ps", skew_s * 1e12)
    emit("q_fall_margin_ps", hold_s * 1e12)
    emit("loop_path_ps", loop_path_s * 1e12)
    if min(skew_s, hold_s) <= loop_path_s:
        raise SystemExit("lane: a loop clock edge falls inside the gates' settling time, so they may not follow the RTL")

    # ring at the trained codes against the model's table there
    ring_hz = frequency(time_s, wave["v(xrx.ck0)"], vdd / 2, CHECK_S)
    emit("ring_check_mhz", ring_hz / 1e6)
    emit("start_error_steps", abs(ring_hz - codes.table_hz) / codes.step_hz)

    # lock indication
    rises = bits.rising_crossings(time_s, wave["v(tracking)"], vdd / 2)
    if rises.size == 0:
        raise SystemExit("lane: the loop never switched to tracking")
    window_s = rises[0] + SKIP_BITS * ui_s
    emit("tracking_ns", rises[0] * 1e9)

    # bits
    q = np.array([wave[f"v(q{index})"] for index in range(16)])
    instants, words = bits.sample_words(time_s, wave["v(ck156)"], q, vdd / 2, 50e-12)
    received = bits.unpack_data(words)
    bit_times = np.repeat(instants, 8)
    start = int(np.searchsorted(bit_times, window_s))
    expected = int(round((instants[0] - settings.data_s) / ui_s)) - 8
    result = bits.compare_bits(received, victim, (start, received.size), MIN_BITS,
                               latencies=(-expected - 40, -expected + 40))
    emit("errors", result.errors)
    emit("bits_compared", result.bits_compared)
    emit("lead_in_bits", start - result.latency)

    # fine code movement from the starting code, read half a word after each
    # ck156 rise, well away from the ck78 rise that changes it
    middles = instants + 4 * ui_s
    fine = fine_codes(middles[middles < time_s[-1]], time_s, [wave[f"v(fine{index})"] for index in range(7)],
                      vdd / 2)
    emit("fine_moved_steps", int(np.abs(fine - codes.fine).max()))

    # eyes at pads, amplifier outputs and sampler inputs
    span = (window_s, time_s[-1] - ui_s)
    eyes = lane_eyes(time_s, wave, settings.far_ui_s, span, victim, settings.data_s)
    for place, prefix in (("pad", "pad_"), ("amp", "amp_"), ("smp", "")):
        emit(f"{prefix}eye_height_mv", eyes[place].height_v * 1e3)
        emit(f"{prefix}eye_width_ui", eyes[place].width_ui)
    # The model's eyes are taken with the aggressors aligned and the victim's
    # full tail, so they are compared only on a lane that runs that way. A
    # shut eye leaves its error unprinted, so its row reads as not measured.
    if settings.aggressor_phase_ui == 0 and settings.victim_tail_a == TAIL_A:
        for name, model_v, place in (("eye_height_error_pct", codes.eye_v, "smp"),
                                     ("amp_eye_height_error_pct", codes.amp_eye_v, "amp")):
            if eyes[place].height_v > 0:
                emit(name, eye_error_pct(model_v, eyes[place].height_v))
            else:
                print(f"lane: the {place} eye is shut, so {name} is not printed", file=sys.stderr)

    # coupling charge at the amplifier gates at the first compared bit
    pad = wave["v(pad_p)"] - wave["v(pad_n)"]
    offsets = [gate_offset(time_s, wave[f"v(xrx.xamp.{p})"] - wave[f"v(xrx.xamp.{n})"], pad, window_s,
                           settings.far_ui_s)
               for p, n in (("gnp", "gnn"), ("gpp", "gpn"))]
    emit("amp_gate_offset_mv", max(abs(offset) for offset in offsets) * 1e3)

    # energy and termination
    emit("energy_pj_per_bit", energy.energy_per_bit_pj(time_s, wave["i(vdd)"], vdd, settings.rate, span))
    emit("term_ohm", 0.1 / abs(float(np.mean(wave["i(vterm)"][:10]))))


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def optional_env(name, scale=1.0):
    """A value that signoff sim --at sets as SIGNOFF_NAME, or None."""
    text = os.environ.get(f"SIGNOFF_{name.upper()}")
    if text is None or text == "":
        return None
    try:
        return float(text) * scale
    except ValueError:
        raise SystemExit(f"lane: SIGNOFF_{name.upper()}={text!r} is not a number") from None


def settings_from(args):
    def given(value, name):
        return value if value is not None else optional_env(name)

    phase = given(args.aggressor_phase, "aggressor_phase")
    tail_ma = given(args.victim_tail_ma, "victim_tail")
    delay = given(args.data_delay, "data_delay")
    ppm = given(args.data_ppm, "data_ppm")
    settings = Settings(rate=args.rate, crosstalk_db=args.crosstalk_db,
                        aggressor_phase_ui=0.0 if phase is None else phase,
                        victim_tail_a=TAIL_A if tail_ma is None else tail_ma * 1e-3,
                        data_delay_ui=0.0 if delay is None else delay,
                        data_ppm=0.0 if ppm is None else ppm,
                        pkg_mm=optional_env("pkg_mm"))
    if not 0 <= settings.aggressor_phase_ui < 1:
        raise SystemExit(f"lane: aggressor phase {settings.aggressor_phase_ui} UI is outside 0 to 1")
    if not 0 < settings.victim_tail_a <= TAIL_A:
        raise SystemExit(f"lane: victim tail {settings.victim_tail_a * 1e3} mA is outside 0 to 6 mA")
    if not 0 <= settings.data_delay_ui < 1:
        raise SystemExit(f"lane: data delay {settings.data_delay_ui} UI is outside 0 to 1")
    if not abs(settings.data_ppm) <= 5000:
        raise SystemExit(f"lane: far-end rate offset {settings.data_ppm} ppm is outside +-5000 ppm")
    if settings.pkg_mm is not None:
        if not 0 < settings.pkg_mm <= MAX_PKG_MM:
            raise SystemExit(f"lane: package trace {settings.pkg_mm} mm is outside 0 to {MAX_PKG_MM} mm")
        if "pkg_mm" in CHANNELS[settings.crosstalk_db]:
            raise SystemExit(f"lane: the -{settings.crosstalk_db} dB channel sets its own package trace")
    return settings


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=["model", "lane"])
    parser.add_argument("--rate", type=float, default=1.25e9)
    parser.add_argument("--crosstalk-db", type=int, choices=sorted(CHANNELS), default=26)
    parser.add_argument("--aggressor-phase", type=float, help="both aggressors late by this many UI")
    parser.add_argument("--victim-tail-ma", type=float, help="victim driver tail in mA")
    parser.add_argument("--data-delay", type=float, help="far-end data late by this many UI")
    parser.add_argument("--data-ppm", type=float, help="far-end bit rate offset from the reference in ppm")
    parser.add_argument("--codes-from", type=pathlib.Path,
                        help="run folder of a model bench at this corner whose trained codes the lane starts from")
    args = parser.parse_args()
    settings = settings_from(args)
    where = corner()
    folder = where["dir"]
    clock = Clock()

    if args.mode == "model":
        from hakro import model_bench
        model_bench.run(where, settings.rate, settings.channel, folder)
        return 0

    emit("aggressor_phase_ui", settings.aggressor_phase_ui)
    emit("victim_tail_ma", settings.victim_tail_a * 1e3)
    emit("data_delay_ui", settings.data_delay_ui)
    emit("data_ppm", settings.data_ppm)

    # loop netlist, then starting codes
    mark = clock.start()
    loop_path_s = build_loop(folder)
    clock.stop("loop", mark)
    # Lanes that differ only in the far end's data can share one training,
    # because the model trains with undelayed data at 0 ppm whatever the lane sets.
    mark = clock.start()
    codes_from = args.codes_from or os.environ.get("HAKRO_LANE_CODES")
    codes = reused_codes(where, codes_from) if codes_from else trained_codes(where, folder, settings)
    clock.stop("model", mark)
    for name, value in (("band", codes.band), ("fine", codes.fine), ("table_mhz", codes.table_hz / 1e6),
                        ("table_step_mhz", codes.step_hz / 1e6)):
        emit(f"start_{name}", value)

    # transistor lane
    mark = clock.start()
    deck, victim = write_deck(where, folder, codes, settings, stop_time(settings))
    log = run_ngspice(deck, folder, "lane.log")
    clock.stop("deck", mark)
    emit("time_points", time_points(log))
    measure(where, folder, victim, settings, codes, loop_path_s)

    for step in ("loop", "model", "deck"):
        emit(f"cpu_{step}_s", clock.cpu_s[step])
        emit(f"wall_{step}_s", clock.wall_s[step])
    emit("cpu_s", sum(clock.cpu_s.values()))
    emit("wall_s", sum(clock.wall_s.values()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
