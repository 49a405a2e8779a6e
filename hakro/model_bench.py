# ==============================================================================
# model_bench.py  block figures, parameter folder and model runs
# ==============================================================================
import fcntl
import math
import os
import pathlib
import resource
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from hakro import blocks, model_params, ring_table

ROOT = pathlib.Path(__file__).resolve().parent.parent

# The specification's untrimmed sampler offset limit, taken on every sampler.
# d0 and e0 are pushed up and d1 and e1 down, so each side of the eye loses
# the full limit in one data sampler and the edge samplers pull apart.
OFFSET_LIMIT_V = 35e-3
OFFSET_SIGNS = (1, 1, -1, -1)


class BenchError(RuntimeError):
    pass


def emit(name, value):
    # adding 0.0 turns a negative zero into 0
    print(f"{name} = {value + 0.0:.6g}", flush=True)


def cpu_seconds():
    return sum(used.ru_utime + used.ru_stime
               for used in (resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)))


# ------------------------------------------------------------------------------
# Ring table
# ------------------------------------------------------------------------------
# tables measured by this process, for their cost and their codes
RING_TABLES = []


def ring_frequencies(corner, folder, target_hz=625e6):
    """32 x 128 ring frequencies at the corner in Hz, exact at the code nearest the target."""
    result = ring_table.model_table(corner.header, corner.netlist, folder, corner.vdd, target_hz)
    RING_TABLES.append(result)
    return np.asarray(result.table, dtype=float)


def step_at(table, band, fine):
    """Mean fine step either side of a code, in Hz."""
    low, high = max(fine - 1, 0), min(fine + 1, table.shape[1] - 1)
    return abs(table[band, high] - table[band, low]) / (high - low)


# ------------------------------------------------------------------------------
# Block figures
# ------------------------------------------------------------------------------
def measure(corner, folder, rate_bps, channel):
    """Every block figure at the corner, with at most two simulations at a time."""
    folder = pathlib.Path(folder)

    def ring_chain():
        table = ring_frequencies(corner, folder / "ring", rate_bps / 2)
        band, fine = ring_table.nearest_code(table, rate_bps / 2)
        timing = blocks.measure_timing(corner, folder / "timing", rate_bps, band, fine)
        noise = blocks.measure_dac_noise(corner, folder / "dac", fine, timing["ring_vtop_v"])
        temperature = blocks.measure_ring_temperature(corner, folder / "ring_temp", band, fine)
        prop = blocks.measure_prop(corner, folder / "prop", band, fine)
        return {"table": table, "start_band": band, "start_fine": fine,
                **timing, **noise, **temperature, **prop}

    def front_chain():
        front = blocks.measure_front(corner, folder / "front", rate_bps)
        limits = blocks.measure_limits(corner, folder / "limit")
        sampler = blocks.measure_sampler(corner, folder / "sampler", front["smp_cm_v"])
        dt_s, pulses = blocks.measure_pulses(corner, folder / "pulses", rate_bps, channel)
        return {**front, **limits, **sampler, "pulse_dt_s": dt_s, "pulses": pulses}

    with ThreadPoolExecutor(max_workers=2) as pool:
        ring = pool.submit(ring_chain)
        front = pool.submit(front_chain)
        found = {**ring.result(), **front.result()}
    return found


def jitter(found, corner):
    """Ring period jitter from the DAC's current noise and the stages' own bound."""
    table = found["table"]
    band, fine = found["start_band"], found["start_fine"]
    frequency = table[band, fine]
    per_code_hz = step_at(table, band, fine)
    sensitivity = per_code_hz / abs(found["dac_per_code_a"])
    dac = blocks.jitter_from_current_noise(found["dac_noise_1mhz"], sensitivity, frequency)
    stages = blocks.jitter_of_stages(found["ring_vtop_v"] * found["dac_a"], frequency, corner.temp_c)
    return math.hypot(dac, stages), dac, stages, sensitivity


# ------------------------------------------------------------------------------
# Parameter folder
# ------------------------------------------------------------------------------
def parameters(found, corner, rate_bps):
    """Values and sources of every item of the parameter folder."""
    total, dac, stages, sensitivity = jitter(found, corner)
    band, fine = found["start_band"], found["start_fine"]
    units = prop_units(found)
    offsets = [sign * OFFSET_LIMIT_V for sign in OFFSET_SIGNS]
    here = f"at {corner.name} ({corner.vdd:g} V, {corner.temp_c:g} C)"
    window = found["sampler_window_s"]

    values = {
        "corner": corner.name, "temp_c": corner.temp_c, "vdd": corner.vdd, "ui_s": 1 / rate_bps,
        "prop_units": units["up"], "prop_down_units": units["down"],
        "ring_jitter_s": total, "ring_tc_per_c": found["ring_tc_per_c"],
        "ring_start_s": found["ring_start_s"], "ring_settle_s": found["prop_tau_s"], "ring_jump": found["prop_jump"],
        "clk_tree_s": found["clk_tree_s"], "quad_error_s": found["quad_error_s"],
        "div_delay_s": found["div_delay_s"], "sampler_offset_v": offsets,
        "sampler_noise_v": found["sampler_noise_v"], "sampler_aperture_s": found["sampler_aperture_s"],
        "deser_delay_s": found["deser_ck0_delay_s"],
        "amp_gain": found["amp_gain"], "amp_pole_hz": found["amp_pole_hz"], "amp_zero_hz": found["amp_zero_hz"],
        "amp_load_zero_hz": found["amp_load_zero_hz"], "amp_load_pole_hz": found["amp_load_pole_hz"],
        "amp_node_pole_hz": found["amp_node_pole_hz"],
        "amp_limit_v": found["amp_limit_v"], "buf_gain": found["buf_gain"], "buf_pole_hz": found["buf_pole_hz"],
        "buf_limit_v": found["buf_limit_v"], "front_noise_v": found["front_noise_v"],
        "pulse_dt_s": found["pulse_dt_s"],
    }
    sources = {
        "corner": f"sign-off corner, {here}",
        "temp_c": "corner temperature",
        "vdd": "receiver supply at the corner",
        "ui_s": "bit period of the bench's rate, at which the pulses were taken",
        "ring_table": "ring_table.model_table at the corner, ring with clk_buf and clk_load on every node, "
                      "Hz at pup = pdn = 0",
        "prop_units": f"prop.sp, pup steps of {ppm_list(found['prop_up_ppm'])} ppm for kp 0 to 3, sign included, "
                      f"at band {band} fine {fine} (the start code), each over the table's fine step there of "
                      f"{units['step_hz'] / 1e3:.4g} kHz",
        "prop_down_units": f"prop.sp, pdn steps of {ppm_list(found['prop_down_ppm'])} ppm for kp 0 to 3, sign "
                           f"included, over the same fine step",
        "ring_jitter_s": f"estimate, since ngspice has no periodic noise analysis. The ring_dac current noise of "
                         f"{found['dac_noise_1mhz']:.3g} A/rtHz at 1 MHz (dac_noise.sp .noise) times "
                         f"{sensitivity:.3g} Hz/A gives sigma^2 = S_f/(2 f0^3) = ({dac * 1e12:.3g} ps)^2, and the "
                         f"stages' own bound 7.33 kT/(P f0) after Abidi (IEEE JSSC 41(8), 2006) adds "
                         f"({stages * 1e12:.3g} ps)^2",
        "ring_tc_per_c": f"ring_temp.sp, band {band} fine {fine} at {corner.temp_c - blocks.TEMP_STEP_C:g} and "
                         f"{corner.temp_c + blocks.TEMP_STEP_C:g} C",
        "ring_start_s": "timing.sp, enable edge to 80% of the final swing on p0 - p180, supply settled",
        "ring_settle_s": f"prop.sp, median time constant of the tails that follow the twelve pup and pdn "
                         f"edges at kp 0 to 3, each fitted from {blocks.PROP_SKIP_S * 1e9:g} ns after its edge "
                         f"(rms at most {found['prop_fit_rms_s'] * 1e12:.2g} ps); the kp = 1 steps are within 10% "
                         f"after {found['prop_settle10_s'] * 1e9:.3g} ns",
        "ring_jump": f"prop.sp, 1 - lag / ring_settle_s for kp 0 to 3, where the lag of each kp's three edges "
                     f"({', '.join(f'{lag * 1e9:.3g}' for lag in found['prop_lag_s'])} ns, negative ahead) is how "
                     f"much later their settled phase lies than an ideal step's; the ring overshoots every edge "
                     f"and then settles",
        "clk_tree_s": "timing.sp, p0 at mid swing to the 0 degree sampler clock pin at vdd/2",
        "quad_error_s": "timing.sp, rising sampler clock pins against quarters of each ck0 cycle",
        "div_delay_s": "timing.sp, ck0 rise to ck312, ck156 and ck78 rises at vdd/2",
        "sampler_offset_v": f"assumed, the specification's {OFFSET_LIMIT_V * 1e3:g} mV untrimmed limit added to the "
                            f"input, + on d0 and e0 and - on d1 and e1. sampler.sp measured "
                            f"{found['sampler_systematic_offset_v'] * 1e3:.3g} mV without mismatch, and the threshold "
                            f"after a high decision less that after a low one is "
                            f"{found['sampler_memory_v'] * 1e3:.3g} mV",
        "sampler_noise_v": "estimate, 4 kT gamma / integral of the input pair's gm up to regeneration, gamma 1 "
                           "(sampler.sp), after Razavi's StrongARM analysis (IEEE SSC Magazine, 2015)",
        "sampler_aperture_s": f"sampler.sp, 10% to 90% of the sampling function over 0.8, from "
                              f"{window[0] * 1e12:.0f} to {window[1] * 1e12:.0f} ps after the clock pin",
        "deser_delay_s": "timing.sp, mean of the ck0 rise two cycles after the word's ck156 rise to each q change",
        "amp_gain": f"front.sp, pads to rx_amp outputs at {found['mid_hz'] / 1e6:.3g} MHz in the receiver",
        "amp_pole_hz": f"front.sp, half-power point above mid band; rx_amp peaks to "
                       f"{found['amp_gain_nyquist']:.3g} at the Nyquist frequency into the buffer",
        "amp_zero_hz": "front.sp, high-pass fit below a hundredth of mid band",
        "amp_load_zero_hz": "front.sp, shelf zero of the amplifier's own node (the buffer's input impedance rises "
                            "with frequency), fitted with amp_load_pole_hz and amp_node_pole_hz to the node's log "
                            "magnitude from mid band to four times the Nyquist frequency; read only by the "
                            "amplifier eye",
        "amp_load_pole_hz": "front.sp, shelf pole of the amplifier's own node, same fit",
        "amp_node_pole_hz": "front.sp, double pole of the amplifier's own node, same fit",
        "amp_limit_v": f"limit.sp, L of L tanh(G x / L) fitted to a pad sweep of +-0.6 V, where G comes out "
                       f"at {found['amp_large_gain']:.3g} against the small-signal gain, because the buffer's input "
                       f"impedance rises once it clips",
        "buf_gain": "front.sp, rx_buf gain at mid band with the four samplers and wire",
        "buf_pole_hz": f"front.sp, the cascade's pole up to four times the Nyquist frequency with the amplifier's "
                       f"divided out (rx_buf alone {found['buf_own_pole_hz'] / 1e9:.3g} GHz)",
        "buf_limit_v": f"limit.sp, L of L tanh(G x / L) fitted to the buffer over the same sweep "
                       f"(G {found['buf_large_gain']:.3g})",
        "front_noise_v": "front.sp .noise at the sampler inputs, 1 kHz to 20 GHz, source resistors included",
        "pulse_dt_s": "a 32nd of a bit",
        "pulse_victim": "pulses.sp, bench channel and drivers, receiver front end at the pads",
        "pulse_fext1": "pulses.sp, aggressor 1 (a1p, a1n) to the victim pads",
        "pulse_fext2": "pulses.sp, aggressor 2 (a2p, a2n) to the victim pads",
    }
    return values, sources


def prop_units(found):
    """Measured pup and pdn steps in fine units of the table at the start code."""
    table = found["table"]
    band, fine = found["start_band"], found["start_fine"]
    step_hz = step_at(table, band, fine)
    scale = 1e-6 * table[band, fine] / step_hz
    return {"up": [ppm * scale for ppm in found["prop_up_ppm"]],
            "down": [ppm * scale for ppm in found["prop_down_ppm"]], "step_hz": step_hz}


def ppm_list(values):
    return ", ".join(f"{value:.0f}" for value in values)


def write_folder(found, corner, rate_bps, target):
    values, sources = parameters(found, corner, rate_bps)
    first = (f"# Written by hakro/model_bench.py (bench model, or make typical-params) from the decks in "
             f"benches/blocks at {corner.name}")
    return model_params.write(target, values, sources, found["table"], found["pulses"], first)


# ------------------------------------------------------------------------------
# Model runs
# ------------------------------------------------------------------------------
def model_binary():
    """The model harness in build/model, made by its own make target under a lock.

    Lanes and model benches start side by side, and a stale harness is removed
    and linked again, so the make call is serialised. Once one run has built
    it, make leaves it alone for the others."""
    folder = ROOT / "build"
    folder.mkdir(exist_ok=True)
    with open(folder / "model.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        built = subprocess.run(["make", "-s", "-f", "mk/model.mk", "model"],
                               cwd=ROOT, capture_output=True, text=True)
    if built.returncode != 0:
        raise BenchError(f"the model harness did not build:\n{built.stdout[-1500:]}{built.stderr[-1500:]}")
    binary = folder / "model" / "hakro_model"
    if not binary.is_file():
        raise BenchError(f"no harness at {binary}")
    return binary


def run_model(binary, params_folder, command, options, log_folder):
    """One harness command; every figure it prints, and a failure on any bad line or exit."""
    arguments = [str(binary), str(params_folder), command]
    for key, value in options.items():
        arguments += [f"--{key}", str(value)]
    done = subprocess.run(arguments, cwd=log_folder, capture_output=True, text=True)
    (pathlib.Path(log_folder) / f"model_{command}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"model {command} failed ({done.returncode}): {done.stderr.strip()[-1500:]}")
    figures = {}
    for line in done.stdout.splitlines():
        if not line.strip():
            continue
        name, equals, value = line.partition(" = ")
        if not equals or not name.strip().isidentifier():
            raise BenchError(f"model {command} printed a line that is no figure: {line!r}")
        try:
            figures[name.strip()] = float(value)
        except ValueError:
            raise BenchError(f"model {command} printed {line!r}") from None
    if figures.get("model_faults", 0) != 0:
        raise BenchError(f"model {command} reported {figures['model_faults']:g} faults")
    return figures


# ------------------------------------------------------------------------------
# Wander against the far end's bit grid
# ------------------------------------------------------------------------------
def grid_wander(edges_s, grid_start_s, ui_s, window_s):
    """Peak-to-peak position of clock edges against the bit grid grid_start + k ui, in UI.

    Each edge's offset from its nearest grid point is followed from edge to
    edge, so a slip of a whole UI counts as one. Returns the wander, the
    number of edges in the window and their mean offset in UI, late positive.
    """
    edges = np.asarray(edges_s, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise BenchError("clock edges must be finite and rising")
    if not (ui_s > 0 and math.isfinite(ui_s) and math.isfinite(grid_start_s)):
        raise BenchError(f"no bit grid from a UI of {ui_s!r} s")
    opens, closes = window_s
    if not opens < closes:
        raise BenchError(f"the wander window {window_s} is empty")
    inside = edges[(edges >= opens) & (edges <= closes)]
    if inside.size < 2:
        raise BenchError(f"{inside.size} clock edges between {opens:g} and {closes:g} s, two or more needed")
    if inside[0] - opens > 4 * ui_s or closes - inside[-1] > 4 * ui_s:
        raise BenchError("the clock edges do not cover the wander window")
    position = (inside - grid_start_s) / ui_s
    offset = np.unwrap(2 * math.pi * (position - np.round(position))) / (2 * math.pi)
    offset -= np.round(np.mean(offset))
    return {"wander_uipp": float(np.max(offset) - np.min(offset)), "edges": int(inside.size),
            "offset_ui": float(np.mean(offset))}


def read_edges(path):
    """Edge times of the harness's lane command, one a line after its comment."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"no edge file {path}")
    values = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        try:
            values.append(float(text))
        except ValueError:
            raise BenchError(f"{path}:{number}: {line!r} is not a time") from None
    return np.asarray(values, dtype=float)


TIMELINE_KEYS = ("rate_bps", "enable_s", "reset_s", "data_s", "acq_cycles", "switch_cycle", "kp_acq", "kp_track",
                 "threshold_acq", "threshold_track", "window_s")


def lane_wander(params_folder, log_folder, band, fine, timeline):
    """Sampling-clock wander of the model's replica of the transistor lane.

    The replica runs the lane's loop (rx_loop, gains and thresholds of the
    timeline) on held codes from the lane's timeline, with the lane's PRBS7
    and aggressors aligned at 0 ppm, no sinusoidal jitter and no noise. The
    wander is that of the 0 degree data sampler's clock rises against the far
    end's bit grid over the timeline's window.
    """
    missing = [key for key in TIMELINE_KEYS if key not in timeline]
    if missing:
        raise BenchError(f"the timeline lacks {', '.join(missing)}")
    try:
        values = model_params.read(params_folder)
    except model_params.ParamsError as error:
        raise BenchError(f"the parameter folder cannot be read: {error}") from None
    rate = float(timeline["rate_bps"])
    if not math.isclose(rate * values["ui_s"], 1.0, rel_tol=1e-6):
        raise BenchError(f"the folder's UI of {values['ui_s']:g} s does not match {rate:g} b/s")
    opens, closes = timeline["window_s"]
    switch = timeline["switch_cycle"]
    options = {"band": int(band), "fine": int(fine), "enable-ns": timeline["enable_s"] * 1e9,
               "reset-ns": timeline["reset_s"] * 1e9, "data-ns": timeline["data_s"] * 1e9,
               "acq-cycles": int(timeline["acq_cycles"]), "switch-cycle": 0 if switch is None else int(switch),
               "kp-acq": int(timeline["kp_acq"]), "kp-track": int(timeline["kp_track"]),
               "threshold-acq": int(timeline["threshold_acq"]), "threshold-track": int(timeline["threshold_track"]),
               "stop-ns": closes * 1e9 + 10, "edges": "lane_edges.txt"}
    if switch is not None and int(switch) < 1:
        raise BenchError(f"switch_cycle must be None or at least 1, got {switch}")
    log_folder = pathlib.Path(log_folder)
    log_folder.mkdir(parents=True, exist_ok=True)
    figures = run_model(model_binary(), pathlib.Path(params_folder).resolve(), "lane", options, log_folder)
    found = grid_wander(read_edges(log_folder / "lane_edges.txt"), timeline["data_s"], 1.0 / rate, (opens, closes))
    return {**found, "tracking_ns": figures["tracking_ns"], "fine_end": figures["fine_end"]}


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
# printed name, scale, measured key
BLOCK_FIGURES = [
    ("amp_gain",                     1,     "amp_gain"),
    ("amp_gain_625",                 1,     "amp_gain_nyquist"),
    ("amp_zero_khz",                 1e-3,  "amp_zero_hz"),
    ("amp_pole_ghz",                 1e-9,  "amp_pole_hz"),
    ("amp_load_zero_ghz",            1e-9,  "amp_load_zero_hz"),
    ("amp_load_pole_ghz",            1e-9,  "amp_load_pole_hz"),
    ("amp_node_pole_ghz",            1e-9,  "amp_node_pole_hz"),
    ("amp_limit_mv",                 1e3,   "amp_limit_v"),
    ("amp_large_gain",               1,     "amp_large_gain"),
    ("buf_gain",                     1,     "buf_gain"),
    ("buf_pole_ghz",                 1e-9,  "buf_pole_hz"),
    ("buf_limit_mv",                 1e3,   "buf_limit_v"),
    ("buf_large_gain",               1,     "buf_large_gain"),
    ("chain_gain_625",               1,     "chain_gain_nyquist"),
    ("front_noise_mv",               1e3,   "front_noise_v"),
    ("sampler_systematic_offset_mv", 1e3,   "sampler_systematic_offset_v"),
    ("sampler_memory_mv",            1e3,   "sampler_memory_v"),
    ("sampler_noise_mv",             1e3,   "sampler_noise_v"),
    ("sampler_aperture_ps",          1e12,  "sampler_aperture_s"),
    ("sampler_clk_to_q_ps",          1e12,  "sampler_clk_to_q_s"),
    ("clk_tree_ps",                  1e12,  "clk_tree_s"),
    ("deser_delay_ns",               1e9,   "deser_delay_s"),
    ("deser_ck0_delay_ps",           1e12,  "deser_ck0_delay_s"),
    ("ring_start_ns",                1e9,   "ring_start_s"),
    ("ring_settle_ns",               1e9,   "prop_tau_s"),
    ("prop_settle_ns",               1e9,   "prop_settle10_s"),
    ("prop_fit_rms_ps",              1e12,  "prop_fit_rms_s"),
    ("prop_mhz",                     1e-6,  "prop_hz"),
    ("prop_points",                  1,     "prop_points"),
    ("prop_iterations",              1,     "prop_iterations"),
    ("prop_cpu_s",                   1,     "prop_cpu_s"),
    ("ring_check_mhz",               1e-6,  "ring_hz"),
    ("ring_vtop_v",                  1,     "ring_vtop_v"),
    ("ring_tc_ppm_per_c",            1e6,   "ring_tc_per_c"),
    ("dac_ma",                       1e3,   "dac_a"),
    ("dac_noise_pa_rthz_1mhz",       1e12,  "dac_noise_1mhz"),
    ("dac_noise_pa_rthz_10mhz",      1e12,  "dac_noise_10mhz"),
]


def run(where, rate, channel, folder, prefix=""):
    """Measure the blocks, write the parameter folder, run the model, and print every figure.

    prefix goes before every printed name, so that a bench that measures
    figures of its own under the same names can print both.
    """
    def say(name, value):
        emit(prefix + name, value)

    start = cpu_seconds()
    corner = blocks.corner_from(where)
    folder = pathlib.Path(folder)
    found = measure(corner, folder / "blocks", rate, channel)
    params = folder / "params"
    write_folder(found, corner, rate, params)
    model_params.read(params)
    measured = cpu_seconds() - start

    figures = {}
    for name, scale, key in BLOCK_FIGURES:
        figures[name] = found[key] * scale
    for index, name in enumerate(("ck312", "ck156", "ck78")):
        figures[f"div_{name}_ps"] = found["div_delay_s"][index] * 1e12
    for index, phase in enumerate((0, 90, 180, 270)):
        figures[f"quad_{phase}_ps"] = found["quad_error_s"][index] * 1e12
    for kp in range(4):
        figures[f"prop_step_ppm_kp{kp}"] = found["prop_up_ppm"][kp]
        figures[f"prop_down_ppm_kp{kp}"] = found["prop_down_ppm"][kp]
        figures[f"prop_lag_ns_kp{kp}"] = found["prop_lag_s"][kp] * 1e9
        figures[f"ring_jump_kp{kp}"] = found["prop_jump"][kp]
    figures["prop_closure_ppm"] = max(found["prop_closure_ppm"], key=abs)
    total, dac, stages, _ = jitter(found, corner)
    figures.update({"ring_jitter_ps": total * 1e12, "ring_jitter_dac_ps": dac * 1e12,
                    "ring_jitter_stages_ps": stages * 1e12, "start_band": found["start_band"],
                    "start_fine": found["start_fine"]})
    at_start = found["table"][found["start_band"], found["start_fine"]]
    figures["table_error_pct"] = (found["ring_hz"] / at_start - 1) * 100
    victim = found["pulses"]["pulse_victim"]
    figures["pulse_peak_mv"] = float(np.max(victim)) * 1e3
    crosstalk = [found["pulses"][name] for name in ("pulse_fext1", "pulse_fext2")]
    figures["fext_peak_mv"] = max(float(np.max(np.abs(pulse))) for pulse in crosstalk) * 1e3
    figures["blocks_cpu_s"] = measured
    for result in RING_TABLES:
        for line in result.lines():
            print(line, flush=True)
    figures["table_points"] = sum(result.cost.points for result in RING_TABLES)
    figures["table_iterations"] = sum(result.cost.iterations for result in RING_TABLES)
    figures["table_cpu_s"] = sum(result.cost.cpu_s for result in RING_TABLES)
    for name, value in figures.items():
        say(name, value)

    # The make target typical-params takes the folder out here, before the model runs.
    copy = os.environ.get("HAKRO_PARAMS_OUT")
    if copy:
        shutil.rmtree(copy, ignore_errors=True)
        shutil.copytree(params, copy)
        say("cpu_s", cpu_seconds() - start)
        return figures

    # model runs: the lock sweep first, so that a ring that the logic cannot
    # train still gives its lock time, then training as in the transistor lane
    binary = model_binary()
    runs = folder / "model"
    runs.mkdir(parents=True, exist_ok=True)
    sweep = run_model(binary, params, "lock-sweep", {"ppm": 300}, runs)
    for name in ("lock_time_us", "unlocked_runs", "lock_lost_runs", "handover_error_steps"):
        say(name, sweep[name])
    unreachable = run_model(binary, params, "bench", {"only": "unreachable"}, runs)
    say("unreachable_cases", unreachable["cases"])
    say("unreachable_failures", unreachable["failures"])
    say("unreachable_timeout_flag", unreachable["unreachable_timeout_flag"])
    trained = run_model(binary, params, "train", {"ppm": 0}, runs)
    say("trained_lock", trained["lock"])
    if trained["lock"] != 1:
        print("model: no lock in training, so no trained codes and no error-rate run", file=sys.stderr)
        say("cpu_s", cpu_seconds() - start)
        return {**figures, **sweep, "trained_lock": 0}
    estimate = run_model(binary, params, "error-rate", {"ppm": 300}, runs)
    band, fine = int(trained["band"]), int(trained["fine"])
    table = found["table"]
    model = {
        "ber": estimate["ber"],
        "log10_ber": estimate["log10_ber"],
        "ber_bits": estimate["ber_bits"],
        "band": band,
        "fine": fine,
        "wander_uipp": estimate["wander_uipp"],
        "wander_bits": estimate["wander_bits"],
        "wander_noise_uipp": estimate["wander_noise_uipp"],
        "wander_sj_uipp": estimate["wander_sj_uipp"],
        "wander_sj_bits": estimate["wander_sj_bits"],
        "margin_mv": estimate["margin_pad_mv"],
        "baseline_sigma_uv": estimate["wander_sigma_pad_uv"],
        "eye_height_mv": estimate["eye_smp_mv"],
        "amp_eye_mv": estimate["eye_amp_mv"],
        "pad_eye_mv": estimate["eye_pad_mv"],
        "eye_height_worst_mv": estimate["eye_smp_mv_worst"],
        "ring_mhz_at_codes": table[band, fine] / 1e6,
        "step_mhz_at_codes": step_at(table, band, fine) / 1e6,
    }
    for name, value in model.items():
        say(name, value)
    say("cpu_s", cpu_seconds() - start)
    return {**figures, **sweep, "trained_lock": 1, **model}
