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
from dataclasses import dataclass, field, replace

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches" / "cosim"))

import gates  # noqa: E402
from hakro import bits, blocks, clocks, energy, eye, model_params, prbs, pwl, raw, ring_table  # noqa: E402

KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
LOOP_TOP = "lane_loop"

# ------------------------------------------------------------------------------
# Timeline
# ------------------------------------------------------------------------------
EN_S            = 1e-9            # ring enable edge
# The far end starts 0.85 ns after the enable, which leaves the sampling
# clock 0.13 to 0.30 UI before its lock point at release in every CI lane.
# Started from 2 ns, the -20 dB lane began 0.35 UI away, close enough to the
# loop's unstable point for mixed votes to hold it there for ten cycles.
DATA_S          = 1.85e-9         # far end leaves its balanced start
CHECK_S         = (12e-9, 24e-9)  # ring frequency check in the start deck, loop held in reset
RESET_S         = 4e-9            # loop reset release in the lane deck
SYNC_CYCLES     = 2               # ck156 rises in the reset synchroniser
COMPARE_WORDS   = 32              # ck156 words simulated after the window opens
MIN_BITS        = 254
# The window opens as early as 50 000 time points allow at ff, which runs
# 152 points a ns against 139 at tt, and acquisition ends a cycle before.
WINDOW_CYCLE    = 13
MAX_WINDOW_CYCLE = 200
# The pull-in moves the ck156 rises by up to half a UI and a start code one
# step off by 0.2 ns more over the deck, beside the 50 ps word sample.
STOP_MARGIN_S   = 1.2e-9
# The start deck corrects the trained fine code to the one nearest the
# ring's target, which leaves the integral path nothing to pull in at the
# far end's nominal rate. Keeping the acquisition threshold of 8 instead let
# the votes of the phase pull-in step fine the wrong way (58 to 57 at tt),
# and at 32 the loop then needs 64 to 213 cycles to step back, twice the
# lane's budget. Both thresholds are therefore 32.
KP_ACQ          = 3
KP_TRACK        = 1
THRESHOLD_ACQ   = 32
THRESHOLD_TRACK = 32
TAIL_A          = 6e-3            # bench driver tail
# A 25 ps step ran the ring about 380 ppm slow against the 5 ps table, and
# 10 ps about 200 ppm, at no more CPU time over 100 ns of the typical deck.
MAX_STEP_S      = 10e-12          # largest time step
PRBS7_BITS      = 127
# Channel instances: -26 dB is the channel as built. The -20 dB variant takes a
# 50 mm package with stronger inductive lane coupling and thinner on-die loss,
# which keeps the victim at 3.95 dB and gives -19.99 dB of FEXT at 625 MHz.
CHANNELS = {
    26: {},
    20: {"pkg_mm": 50, "kl_lane": 0.52, "kc_lane": 0.0, "die_r": 4.4},
}
# Longest package trace that signoff sim --at pkg_mm may set
MAX_PKG_MM = 200
MAX_FINE_OFFSET = 4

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
    fine_offset: int = 0            # start this many fine codes from the trained code
    window_cycle: int = WINDOW_CYCLE

    @property
    def acq_cycles(self):
        return self.window_cycle - 1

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


def loop_parameters(settings):
    """Parameters of the wrapper, which ties the host's registers."""
    return {"ACQ_CYCLES": settings.acq_cycles, "WINDOW_CYCLE": settings.window_cycle, "KP_ACQ": KP_ACQ,
            "KP_TRACK": KP_TRACK, "THRESHOLD_ACQ": THRESHOLD_ACQ, "THRESHOLD_TRACK": THRESHOLD_TRACK}


def build_loop(folder, settings):
    """The loop RTL synthesised to XSPICE gates and flops in the run folder.

    XSPICE's own digital models are backed up with a rejected analog step,
    which d_cosim cannot do, so the loop never loses step with the solver.
    Returns the delay of the netlist's longest path, flop included.
    """
    try:
        gates.write_subckt(loop_sources(), LOOP_TOP, folder, loop_parameters(settings), name="lane_loop")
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
        "+ " + " ".join(f"d_{name}" for name in outs) + " d_tracking d_window lane_loop",
        "aout [" + " ".join(f"d_{name}" for name in outs) + "] [" +
        " ".join(f"{name}_bar" for name in outs) + "] to_inverted",
        "atrack [d_tracking d_window] [tracking window] to_analog",
        ".model to_inverted dac_bridge out_low={vdd} out_high=0 t_rise=20p t_fall=20p",
        ".model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=20p t_fall=20p",
    ]
    # The bridge inverts, so one kit inverter on the logic supply restores each code.
    for name in outs:
        lines.append(f"x{name}_drive {name}_bar vss vss vdd_logic vdd_logic {name} sky130_fd_sc_hd__inv_1")
    return lines


PROBES = ["v(pad_p)", "v(pad_n)", "v(xrx.amp_p)", "v(xrx.amp_n)", "v(xrx.smp_p)", "v(xrx.smp_n)",
          "v(xrx.xamp.gnp)", "v(xrx.xamp.gnn)", "v(xrx.xamp.gpp)", "v(xrx.xamp.gpn)",
          "v(xrx.ck0)", "v(ck312)", "v(ck156)", "v(ck78)", "v(rst)", "v(tracking)", "v(window)", "v(pup)", "v(pdn)",
          "i(vdd)", "i(vterm)"] + \
         [f"v(q{index})" for index in range(16)] + [f"v(fine{index})" for index in range(7)]


START_PROBES = ["v(xrx.ck0)", "v(ck156)"]


def write_deck(where, folder, codes, settings, stop_s, name="lane", reset_s=RESET_S, probes=PROBES):
    """The whole lane from the given codes; reset_s None holds the loop in reset."""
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
        f".include {ROOT}/cells/clk_roots.sp",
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
        "* the logic's clock-tree roots on the divided clocks",
        "xroots ck312 ck156 ck78 vdd_logic vss clk_roots",
        "",
        "* termination check",
        "xtermchk term_top vss rx_term",
        "vterm term_top 0 0.1",
        "",
        "* band code and enable from kit inverters on the logic supply",
        *code_lines("band", codes.band, 5),
        f"ven en_src 0 pwl(0 {where['vdd']} {EN_S} {where['vdd']} {EN_S + 50e-12} 0)",
        "xen en_src vss vss vdd_logic vdd_logic en sky130_fd_sc_hd__inv_1",
        f"vrst rst_src 0 pwl(0 0 {reset_s} 0 {reset_s + 60e-12} {where['vdd']})" if reset_s is not None else
        "vrst rst_src 0 0",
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
        "save " + " ".join(probes),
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
    """End of the lane deck, just after the last word of the window.

    The first ck156 rise after the release comes within a cycle, and the
    window opens on rise SYNC_CYCLES + window_cycle after it.
    """
    cycles = SYNC_CYCLES + settings.window_cycle + COMPARE_WORDS - 1
    return RESET_S + cycles * 8 * settings.ui_s + STOP_MARGIN_S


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


def start_check(where, folder, codes, settings):
    """Ring frequency at the starting codes in the whole lane with the loop held in reset, and the deck's points."""
    deck, _ = write_deck(where, folder, codes, settings, CHECK_S[1], name="start", reset_s=None,
                         probes=START_PROBES)
    log = run_ngspice(deck, folder, "start.log")
    time_s, wave = raw.read_raw(folder / "start.raw")
    return frequency(time_s, wave["v(xrx.ck0)"], where["vdd"] / 2, CHECK_S), time_points(log)


def corrected_fine(table_row_hz, fine, ring_hz, target_hz):
    """The fine code nearest target_hz, taking the ring as measured at fine and the table's differences from it."""
    table_row_hz = np.asarray(table_row_hz, dtype=float)
    if not (np.all(np.isfinite(table_row_hz)) and np.isfinite(ring_hz) and ring_hz > 0):
        raise ValueError("the table row and the measured ring frequency must be finite")
    predicted = ring_hz + table_row_hz - table_row_hz[fine]
    return int(np.argmin(np.abs(predicted - target_hz)))


def offset_codes(codes, offset, table_hz):
    """The trained codes with fine moved by offset, and the model's table at the new code."""
    fine = codes.fine + offset
    if not 0 <= fine < table_hz.shape[1]:
        raise SystemExit(f"lane: fine {codes.fine} {offset:+d} is outside the ring's codes")
    low, high = max(fine - 1, 0), min(fine + 1, table_hz.shape[1] - 1)
    step_hz = abs(table_hz[codes.band, high] - table_hz[codes.band, low]) / (high - low)
    return replace(codes, fine=fine, table_hz=float(table_hz[codes.band, fine]), step_hz=float(step_hz))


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


def wrapper_cycle(rises_s, release_s, at_s):
    """ck156 cycle of the last rise at or before at_s, as the wrapper counts it.

    The reset synchroniser takes the first SYNC_CYCLES rises after the
    release, and the rise after them ends cycle 1.
    """
    rises_s = np.asarray(rises_s, dtype=float)
    count = int(np.count_nonzero((rises_s > release_s) & (rises_s <= at_s)))
    if count <= SYNC_CYCLES:
        raise ValueError(f"{count} ck156 rises between the reset release and {at_s:g} s")
    return count - SYNC_CYCLES


def cycle_votes(instants_s, time_s, pup_v, pdn_v, threshold_v):
    """Proportional vote held at each instant: +1 for pup, -1 for pdn, 0 for neither."""
    pup = np.interp(instants_s, time_s, pup_v) > threshold_v
    pdn = np.interp(instants_s, time_s, pdn_v) > threshold_v
    if np.any(pup & pdn):
        raise ValueError("pup and pdn are both asserted")
    return pup.astype(int) - pdn.astype(int)


@dataclass(frozen=True)
class Balance:
    net_votes: int
    allowed_votes: float
    fine_spread: int

    @property
    def balanced(self):
        return abs(self.net_votes) <= self.allowed_votes and self.fine_spread <= 1


def balance(votes, fine, prop_steps):
    """Whether the loop had balanced when the compare window opened, from the window's votes and fine codes.

    At the tracking threshold fine moves at most one code over the window,
    so its votes show the state at the opening. The mean vote times
    prop_steps (one vote's step in fine steps) must be within one fine step,
    which holds with fine at either code around the far end's rate, and
    fine may move by one code. A phase pull-in still running at the opening
    adds its one-sided votes.
    """
    votes, fine = np.asarray(votes), np.asarray(fine)
    if votes.size == 0 or fine.size == 0:
        raise ValueError(f"{votes.size} votes and {fine.size} fine codes in the window")
    if not (np.isfinite(prop_steps) and prop_steps > 0):
        raise ValueError(f"proportional step {prop_steps} is not a positive number of fine steps")
    if not np.all(np.isin(votes, (-1, 0, 1))):
        raise ValueError("votes must be -1, 0 or 1")
    return Balance(int(votes.sum()), votes.size / prop_steps, int(fine.max() - fine.min()))


def clock_wander(rises_s, data_s, ui_s, span_s):
    """Peak-to-peak wander (UI) of clock rises against the bit grid data_s + k * ui_s, and the rises used.

    Each rise in span_s gives one offset from the grid. The offsets are
    unwrapped, so a constant delay drops out and a clock that drifts a bit
    away shows a whole UI.
    """
    rises_s = np.asarray(rises_s, dtype=float)
    if not (np.isfinite(ui_s) and ui_s > 0):
        raise ValueError(f"bit time {ui_s} is not positive")
    rises_s = rises_s[(rises_s >= span_s[0]) & (rises_s <= span_s[1])]
    if rises_s.size < 3:
        raise ValueError(f"{rises_s.size} clock rises between {span_s[0]:g} and {span_s[1]:g} s, 3 or more needed")
    grid = (rises_s - data_s) / ui_s
    offset = np.unwrap(2 * np.pi * (grid - np.floor(grid))) / (2 * np.pi)
    return float(np.ptp(offset)), int(rises_s.size)


def wander_agreement(model_uipp, lane_uipp):
    """|model - lane| over the larger of 25% of the lane's wander and 0.02 UIpp."""
    for name, value in (("model", model_uipp), ("lane", lane_uipp)):
        if not (np.isfinite(value) and value >= 0):
            raise ValueError(f"the {name}'s wander {value} is not a peak-to-peak figure")
    return abs(model_uipp - lane_uipp) / max(0.25 * lane_uipp, 0.02)


def word_timing(time_s, wave, vdd, span_s):
    """The word and the divided clocks at the receiver's ports, from their own crossings.

    Prints each figure that the waves allow and returns what could not be
    measured. Missed words are counted over span_s, timing after the reset.
    """
    half = vdd / 2
    inside = time_s > RESET_S

    def edges(name, sign=1):
        found = clocks.crossings(time_s, wave[name], half, sign)
        return found[found > RESET_S]

    # The word window's own flops start in any state, so a word may load
    # once at any time before the first ck156 rise after the reset.
    def word():
        rises, falls = edges("v(ck156)"), edges("v(ck156)", -1)
        changes = np.sort(np.concatenate([edges(f"v(q{index})", sign) for index in range(16) for sign in (1, -1)]))
        changes = changes[changes > rises[0]] if rises.size else changes
        missed, cycles = clocks.missed_words(changes, rises, span_s)
        emit("words_missed", missed)
        emit("words_checked", cycles)
        offsets = clocks.fall_offsets(changes, falls)
        setup_s, hold_s = clocks.word_margins(changes, rises)
        emit("q_fall_earliest_ns", float(np.min(offsets)) * 1e9)
        emit("q_fall_latest_ns", float(np.max(offsets)) * 1e9)
        emit("word_setup_ns", setup_s * 1e9)
        emit("word_hold_ns", hold_s * 1e9)

    # 20 to 80% edges, as Liberty takes a slew
    def transition():
        worst_s = 0.0
        for name in ("v(ck312)", "v(ck156)", "v(ck78)"):
            rise_s, fall_s = clocks.transitions(time_s[inside], wave[name][inside], 0.2 * vdd, 0.8 * vdd)
            worst_s = max(worst_s, float(np.max(rise_s)), float(np.max(fall_s)))
        emit("clock_transition_ps", worst_s * 1e12)

    # Each divided clock rises after the ck312 rise that launched it, well
    # within half a ck312 cycle.
    def latency():
        ck312 = edges("v(ck312)")
        longest_s = float(np.median(np.diff(ck312))) / 2
        for name in ("ck156", "ck78"):
            delays = blocks.edge_delays(ck312, edges(f"v({name})"), longest_s)
            emit(f"{name}_latency_early_ps", float(np.min(delays)) * 1e12)
            emit(f"{name}_latency_late_ps", float(np.max(delays)) * 1e12)

    problems = []
    for name, step in (("word timing", word), ("clock transition", transition), ("clock latency", latency)):
        try:
            step()
        except (clocks.ClockError, blocks.BlockError) as error:
            problems.append(f"lane: {name}: {error}")
    return problems


def measure(where, folder, victim, settings, codes, loop_path_s, prop_steps):
    """Figures of the lane run in folder; the compare window, the lane's wander and the balance."""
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

    problems = []
    skew_s = clock_skew(seen("v(ck156)"), seen("v(ck78)"))
    emit("ck78_skew_ps", skew_s * 1e12)
    emit("loop_path_ps", loop_path_s * 1e12)
    changes = np.concatenate([seen(f"v(q{index})", sign) for index in range(16) for sign in (1, -1)])
    if changes.size:
        hold_s = edge_margin(changes, seen("v(ck156)", -1))
        emit("q_fall_margin_ps", hold_s * 1e12)
        if min(skew_s, hold_s) <= loop_path_s:
            raise SystemExit("lane: a loop clock edge falls inside the gates' settling time, "
                             "so they may not follow the RTL")
    else:
        problems.append("lane: q never changed after the loop's reset")

    # tracking and window, timed by the gates' own outputs
    tracking = bits.rising_crossings(time_s, wave["v(tracking)"], vdd / 2)
    opened = bits.rising_crossings(time_s, wave["v(window)"], vdd / 2)
    if tracking.size == 0:
        raise SystemExit("lane: the loop never switched to tracking")
    if opened.size == 0:
        raise SystemExit("lane: the compare window never opened")
    window_s = opened[0]
    release = seen("v(rst)")
    if release.size == 0:
        raise SystemExit("lane: the loop reset was never released")
    emit("tracking_ns", tracking[0] * 1e9)
    emit("window_ns", window_s * 1e9)
    emit("window_cycle", wrapper_cycle(seen("v(ck156)"), release[0], window_s))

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
    problems += word_timing(time_s, wave, vdd, (window_s, float(instants[-1])))

    # Fine codes are read half a word after each ck156 rise, away from the
    # ck78 rise that changes them, and the votes at each rise, half a cycle
    # after the fall that sets them.
    lines = [wave[f"v(fine{index})"] for index in range(7)]
    middles = instants + 4 * ui_s
    fine = fine_codes(middles[middles < time_s[-1]], time_s, lines, vdd / 2)
    emit("fine_moved_steps", int(np.abs(fine - codes.fine).max()))
    rises = bits.rising_crossings(time_s, wave["v(ck156)"], vdd / 2)
    inside = rises[(rises > window_s) & (rises <= instants[-1])]
    votes = cycle_votes(inside, time_s, wave["v(pup)"], wave["v(pdn)"], vdd / 2)
    found = balance(votes, fine_codes(inside[:-1] + 4 * ui_s, time_s, lines, vdd / 2), prop_steps)
    emit("window_net_votes", found.net_votes)
    emit("window_allowed_votes", found.allowed_votes)
    emit("window_fine_spread", found.fine_spread)
    emit("window_pup_cycles", int(np.count_nonzero(votes > 0)))
    emit("window_pdn_cycles", int(np.count_nonzero(votes < 0)))

    # sampling clock against the far end's bit grid over the compared bits
    close_s = float(instants[-1])
    wander_uipp, edges = clock_wander(bits.rising_crossings(time_s, wave["v(xrx.ck0)"], vdd / 2),
                                      settings.data_s, settings.far_ui_s, (window_s, close_s))
    emit("wander_uipp", wander_uipp)
    emit("wander_edges", edges)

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
    return {"window_s": (float(window_s), close_s), "wander_uipp": wander_uipp, "balance": found,
            "problems": problems}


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
    offset = given(args.fine_offset, "fine_offset")
    window = given(args.window_cycle, "window_cycle")
    for name, value in (("fine offset", offset), ("window cycle", window)):
        if value is not None and value != round(value):
            raise SystemExit(f"lane: {name} {value} is not a whole number")
    settings = Settings(rate=args.rate, crosstalk_db=args.crosstalk_db,
                        aggressor_phase_ui=0.0 if phase is None else phase,
                        victim_tail_a=TAIL_A if tail_ma is None else tail_ma * 1e-3,
                        data_delay_ui=0.0 if delay is None else delay,
                        data_ppm=0.0 if ppm is None else ppm,
                        pkg_mm=optional_env("pkg_mm"),
                        fine_offset=0 if offset is None else int(round(offset)),
                        window_cycle=WINDOW_CYCLE if window is None else int(round(window)))
    if not 0 <= settings.aggressor_phase_ui < 1:
        raise SystemExit(f"lane: aggressor phase {settings.aggressor_phase_ui} UI is outside 0 to 1")
    if not 0 < settings.victim_tail_a <= TAIL_A:
        raise SystemExit(f"lane: victim tail {settings.victim_tail_a * 1e3} mA is outside 0 to 6 mA")
    if not 0 <= settings.data_delay_ui < 1:
        raise SystemExit(f"lane: data delay {settings.data_delay_ui} UI is outside 0 to 1")
    if not abs(settings.data_ppm) <= 5000:
        raise SystemExit(f"lane: far-end rate offset {settings.data_ppm} ppm is outside +-5000 ppm")
    if not 2 <= settings.window_cycle <= MAX_WINDOW_CYCLE:
        raise SystemExit(f"lane: window cycle {settings.window_cycle} is outside 2 to {MAX_WINDOW_CYCLE}")
    if not abs(settings.fine_offset) <= MAX_FINE_OFFSET:
        raise SystemExit(f"lane: fine offset {settings.fine_offset} is outside +-{MAX_FINE_OFFSET} codes")
    if settings.pkg_mm is not None:
        if not 0 < settings.pkg_mm <= MAX_PKG_MM:
            raise SystemExit(f"lane: package trace {settings.pkg_mm} mm is outside 0 to {MAX_PKG_MM} mm")
        if "pkg_mm" in CHANNELS[settings.crosstalk_db]:
            raise SystemExit(f"lane: the -{settings.crosstalk_db} dB channel sets its own package trace")
    return settings


def timeline(settings, window_s):
    """The lane's schedule as the model's wander run takes it.

    The integral threshold is the same in acquisition and tracking, so it
    changes at no cycle of its own. The model's far end runs at the nominal
    rate, so its wander matches the lane's only at 0 ppm.
    """
    return {"rate_bps": settings.rate, "enable_s": EN_S, "reset_s": RESET_S, "data_s": settings.data_s,
            "acq_cycles": settings.acq_cycles, "switch_cycle": None, "kp_acq": KP_ACQ, "kp_track": KP_TRACK,
            "threshold_acq": THRESHOLD_ACQ, "threshold_track": THRESHOLD_TRACK, "window_s": tuple(window_s)}


def model_wander(params, folder, codes, settings, window_s):
    """The model's wander over the lane's own schedule, from the parameter folder of the lane's training."""
    from hakro import model_bench
    if not hasattr(model_bench, "lane_wander"):
        raise SystemExit("lane: hakro.model_bench has no lane_wander, so the model's wander cannot be taken")
    folder.mkdir(parents=True, exist_ok=True)
    try:
        found = model_bench.lane_wander(params, folder, codes.band, codes.fine, timeline(settings, window_s))
    except model_bench.BenchError as error:
        raise SystemExit(f"lane: model wander: {error}") from None
    try:
        return float(found["wander_uipp"]), int(found["edges"])
    except (KeyError, TypeError, ValueError):
        raise SystemExit(f"lane: the model's wander run returned {found!r}") from None


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=["model", "lane"])
    parser.add_argument("--rate", type=float, default=1.25e9)
    parser.add_argument("--crosstalk-db", type=int, choices=sorted(CHANNELS), default=26)
    parser.add_argument("--aggressor-phase", type=float, help="both aggressors late by this many UI")
    parser.add_argument("--victim-tail-ma", type=float, help="victim driver tail in mA")
    parser.add_argument("--data-delay", type=float, help="far-end data late by this many UI")
    parser.add_argument("--data-ppm", type=float, help="far-end bit rate offset from the reference in ppm")
    parser.add_argument("--fine-offset", type=float, help="start this many fine codes from the trained code")
    parser.add_argument("--window-cycle", type=float, help="ck156 cycle after the reset at which the window opens")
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
    emit("fine_offset", settings.fine_offset)

    # loop netlist, then training on the model at this corner
    mark = clock.start()
    loop_path_s = build_loop(folder, settings)
    clock.stop("loop", mark)
    mark = clock.start()
    trained = trained_codes(where, folder, settings)
    clock.stop("model", mark)
    params = folder / "model" / "params"
    try:
        found = model_params.read(params)
    except model_params.ParamsError as error:
        raise SystemExit(f"lane: the training's parameter folder: {error}") from None
    table = found["ring_table"]
    prop_steps = float(found["prop_units"][KP_TRACK])
    started = offset_codes(trained, settings.fine_offset, table)
    emit("trained_fine", trained.fine)
    for name, value in (("band", started.band), ("fine", started.fine), ("table_mhz", started.table_hz / 1e6),
                        ("table_step_mhz", started.step_hz / 1e6)):
        emit(f"start_{name}", value)

    # ring at the starting codes, then the fine code nearest the ring's target
    mark = clock.start()
    ring_hz, start_points = start_check(where, folder, started, settings)
    clock.stop("start", mark)
    emit("ring_check_mhz", ring_hz / 1e6)
    emit("start_error_steps", abs(ring_hz - started.table_hz) / started.step_hz)
    fine = corrected_fine(table[started.band], started.fine, ring_hz, settings.rate / 2)
    codes = offset_codes(trained, fine - trained.fine, table)
    emit("fine_correction", codes.fine - started.fine)
    emit("lane_fine", codes.fine)

    # transistor lane
    mark = clock.start()
    deck, victim = write_deck(where, folder, codes, settings, stop_time(settings))
    log = run_ngspice(deck, folder, "lane.log")
    clock.stop("deck", mark)
    lane_points = time_points(log)
    emit("start_time_points", start_points)
    emit("lane_time_points", lane_points)
    emit("time_points", start_points + lane_points)
    lane = measure(where, folder, victim, settings, codes, loop_path_s, prop_steps)

    # the model's lane replica over the same schedule and bits, printed as
    # replica_*, apart from the model bench's own model_wander_uipp above
    mark = clock.start()
    try:
        model_uipp, edges = model_wander(params, folder / "model_wander", codes, settings, lane["window_s"])
        emit("replica_wander_uipp", model_uipp)
        emit("replica_wander_edges", edges)
        emit("wander_agreement", wander_agreement(model_uipp, lane["wander_uipp"]))
        failed = []
    except SystemExit as error:
        failed = [str(error)]
    clock.stop("wander", mark)

    for step in ("loop", "model", "start", "deck", "wander"):
        emit(f"cpu_{step}_s", clock.cpu_s[step])
        emit(f"wall_{step}_s", clock.wall_s[step])
    emit("cpu_s", sum(clock.cpu_s.values()))
    emit("wall_s", sum(clock.wall_s.values()))

    failed = lane["problems"] + failed
    found = lane["balance"]
    if not found.balanced:
        failed.insert(0, f"lane: the loop had not balanced when the window opened at cycle {settings.window_cycle}: "
                         f"{found.net_votes:+d} net votes in the window against {found.allowed_votes:.3g} allowed, "
                         f"fine spread {found.fine_spread}")
    if failed:
        raise SystemExit("\n".join(failed))
    return 0


if __name__ == "__main__":
    sys.exit(main())
