#!/usr/bin/env python3
# ==============================================================================
# package_sweep.py  lane eye against package trace length
# ==============================================================================
import argparse
import json
import os
import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import channel_bench  # noqa: E402
from lane_sweep import figures  # noqa: E402
from hakro import blocks, model_bench, model_params, sparam  # noqa: E402

CONFIG = "signoff/hakro_rx.toml"
CORNER = "tt"
RATE_BPS = 1.25e9
STEP_MM = 10
MAX_MM = 200
DOC = ROOT / "doc" / "package_sweep.rst"

# The specification's rows 2 (sampler eye height) and 6 (estimated error rate
# under 0.3 UIpp of 1 MHz sinusoidal jitter at +-300 ppm)
EYE_LIMIT_MV = 150.0
BER_LIMIT = 1e-12
SJ_UIPP = 0.3
SJ_HZ = 1e6
PPM = 300

LANE_FIGURES = ("errors", "bits_compared", "eye_height_mv", "eye_width_ui", "pad_eye_height_mv",
                "pad_eye_width_ui", "start_error_steps", "cpu_s")


class SweepError(RuntimeError):
    pass


def say(text):
    print(f"package_sweep: {text}", flush=True)


# ------------------------------------------------------------------------------
# Lengths
# ------------------------------------------------------------------------------
def present_length(path=sparam.CHANNEL):
    """Default pkg_mm of the channel subcircuit."""
    lines = pathlib.Path(path).read_text().splitlines()
    starts = [index for index, line in enumerate(lines) if re.match(r"\.subckt\s+channel\s", line, re.I)]
    if len(starts) != 1:
        raise SweepError(f"{path}: {len(starts)} channel subcircuits, one expected")
    header = [lines[starts[0]]]
    for line in lines[starts[0] + 1:]:
        if not line.startswith("+"):
            break
        header.append(line)
    found = re.findall(r"\bpkg_mm\s*=\s*(\S+)", " ".join(header))
    if len(found) != 1:
        raise SweepError(f"{path}: the channel subcircuit gives pkg_mm {len(found)} times, once expected")
    try:
        value = float(found[0])
    except ValueError:
        raise SweepError(f"{path}: pkg_mm={found[0]} is not a number") from None
    if not value > 0:
        raise SweepError(f"{path}: pkg_mm={found[0]} is not a length")
    return value


def lengths(start_mm, step_mm=STEP_MM, maximum_mm=MAX_MM):
    if not (start_mm > 0 and step_mm > 0 and maximum_mm >= start_mm):
        raise SweepError(f"no lengths from {start_mm} mm in steps of {step_mm} mm up to {maximum_mm} mm")
    count = int(np.floor((maximum_mm - start_mm) / step_mm + 1e-9)) + 1
    return [float(start_mm + index * step_mm) for index in range(count)]


# ------------------------------------------------------------------------------
# Verdicts
# ------------------------------------------------------------------------------
def bathtub_width(offset_ui, log10_ber, limit=BER_LIMIT):
    """Width in UI of the bathtub's opening below limit around the sampling point.

    The opening must hold offset 0, where the error rate is estimated, and
    its edges are interpolated linearly in log10_ber. A bathtub that is above
    the limit at offset 0 has width 0.
    """
    offset_ui = np.asarray(offset_ui, dtype=float)
    log10_ber = np.asarray(log10_ber, dtype=float)
    if offset_ui.ndim != 1 or offset_ui.shape != log10_ber.shape or offset_ui.size < 3:
        raise SweepError("a bathtub needs three or more offsets and rates of equal length")
    if not (np.all(np.isfinite(offset_ui)) and np.all(np.isfinite(log10_ber))):
        raise SweepError("the bathtub holds NaN or infinity")
    if not np.all(np.diff(offset_ui) > 0):
        raise SweepError("bathtub offsets must rise")
    level = np.log10(limit)
    best = int(np.argmin(np.abs(offset_ui)))
    if log10_ber[best] >= level:
        return 0.0

    def edge(direction):
        index = best
        while 0 <= index + direction < offset_ui.size and log10_ber[index + direction] < level:
            index += direction
        outer = index + direction
        if not 0 <= outer < offset_ui.size:
            return offset_ui[index]
        share = (level - log10_ber[index]) / (log10_ber[outer] - log10_ber[index])
        return offset_ui[index] + share * (offset_ui[outer] - offset_ui[index])

    return float(edge(1) - edge(-1))


def read_bathtub(path):
    """Offsets (UI) and log10 error rates of the harness's bathtub file."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SweepError(f"no bathtub file {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        words = text.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise SweepError(f"{path}:{number}: {line.strip()!r} is not two numbers") from None
        if len(values) != 2:
            raise SweepError(f"{path}:{number}: {line.strip()!r} is not two numbers")
        rows.append(values)
    if len(rows) < 3:
        raise SweepError(f"{path}: fewer than three bathtub points")
    data = np.array(rows)
    return data[:, 0], data[:, 1]


def verdict(eye_mv, ber):
    """Whether a length passes, and the rows that it misses."""
    missed = []
    if not (np.isfinite(eye_mv) and eye_mv >= EYE_LIMIT_MV):
        missed.append(f"sampler eye {eye_mv:.3g} mV below {EYE_LIMIT_MV:g} mV")
    if not (np.isfinite(ber) and ber < BER_LIMIT):
        missed.append(f"estimated error rate {ber:.3g} not below {BER_LIMIT:g}")
    return not missed, missed


def longest_passing(results):
    """The longest length of the passing run that starts at the shortest length, or None."""
    longest = None
    for result in sorted(results, key=lambda item: item["pkg_mm"]):
        if not result["passes"]:
            break
        longest = result["pkg_mm"]
    return longest


# ------------------------------------------------------------------------------
# Corner and parameter folder
# ------------------------------------------------------------------------------
def corner_of(run_folder):
    """The corner of a model bench run folder, from its header and netlist."""
    run_folder = pathlib.Path(run_folder)
    header, netlist = run_folder / "header.spice", run_folder / "cells.spice"
    for path in (header, netlist):
        if not path.is_file():
            raise SweepError(f"the model run has no {path}")
    text = header.read_text()

    def value(pattern, name):
        found = re.findall(pattern, text, re.I | re.M)
        if len(found) != 1:
            raise SweepError(f"{header}: {len(found)} values of {name}, one expected")
        return float(found[0])

    return blocks.Corner(run_folder.name, header, netlist, run_folder,
                         value(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", "vdd"),
                         value(r"^\.param\s+vdd_tx\s*=\s*(\S+)\s*$", "vdd_tx"),
                         value(r"^\.temp\s+(\S+)\s*$", "temperature"))


def length_params(base, target, dt_s, pulses, pkg_mm):
    """The base parameter folder with the pulses of one length in place of its own."""
    base, target = pathlib.Path(base), pathlib.Path(target)
    found = model_params.read(base)
    if not np.isclose(dt_s, found["pulse_dt_s"], rtol=1e-9):
        raise SweepError(f"pulse step {dt_s:g} s differs from the folder's {found['pulse_dt_s']:g} s")
    shutil.rmtree(target, ignore_errors=True)
    shutil.copytree(base, target)
    first = (f"# Written by benches/package_sweep.py, pulses.sp with pkg_mm={pkg_mm:g} at {found['corner']}, "
             f"every other item as in {base}")
    for name in ("pulse_victim", "pulse_fext1", "pulse_fext2"):
        values = np.asarray(pulses[name], dtype=float)
        if values.size != found[name].size:
            raise SweepError(f"{name} has {values.size} points against the folder's {found[name].size}")
        (target / model_params.FILES[name]).write_text(
            first + "\n" + "\n".join(f"{value:.6g}" for value in values) + "\n")
    model_params.read(target)
    return target


# ------------------------------------------------------------------------------
# One length on the model
# ------------------------------------------------------------------------------
def channel_loss(folder, pkg_mm):
    """Victim loss (positive dB) and worst FEXT (dB) at 625 MHz."""
    folder = pathlib.Path(folder)
    table = folder / "channel_ac.txt"
    deck = sparam.ac_deck(table, 1, channel_bench.F_NYQUIST, channel_params={"pkg_mm": f"{pkg_mm:g}"})
    sparam.run_ngspice(deck, folder, "channel_ac.sp")
    return channel_bench.figures(sparam.read_table(table))


def model_at(corner, base, folder, pkg_mm, binary, result):
    """Loss, pulses, training and error-rate estimate at one package length, filled into result."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    result["loss_db"], result["fext_db"] = channel_loss(folder / "channel", pkg_mm)
    dt_s, pulses = blocks.measure_pulses(corner, folder / "pulses", RATE_BPS, {"pkg_mm": f"{pkg_mm:g}"})
    params = length_params(base, folder / "params", dt_s, pulses, pkg_mm)
    result["pulse_peak_mv"] = float(np.max(pulses["pulse_victim"])) * 1e3

    runs = folder / "model"
    runs.mkdir(exist_ok=True)
    trained = model_bench.run_model(binary, params, "train", {"ppm": 0}, runs)
    result["trained_lock"] = trained["lock"]
    if trained["lock"] != 1:
        result.update(passes=False, missed=["no lock in training"])
        return result
    table = model_params.read(params)["ring_table"]
    band, fine = int(trained["band"]), int(trained["fine"])
    result.update(band=band, fine=fine, ring_mhz_at_codes=table[band, fine] / 1e6,
                  step_mhz_at_codes=model_bench.step_at(table, band, fine) / 1e6)

    bathtub = runs / "bathtub.txt"
    estimate = model_bench.run_model(binary, params, "error-rate",
                                     {"ppm": PPM, "sj-uipp": SJ_UIPP, "sj-hz": SJ_HZ, "bathtub": bathtub}, runs)
    for name, key in (("ber", "ber"), ("log10_ber", "log10_ber"), ("ber_bits", "ber_bits"),
                      ("eye_height_mv", "eye_smp_mv"), ("eye_height_worst_mv", "eye_smp_mv_worst"),
                      ("amp_eye_mv", "eye_amp_mv"), ("pad_eye_mv", "eye_pad_mv"), ("margin_mv", "margin_pad_mv"),
                      ("noise_pad_uv", "noise_pad_uv"), ("rj_ui", "rj_ui"), ("wander_uipp", "wander_uipp"),
                      ("decision_errors", "model_decision_errors"), ("decisions", "ber_bits_all")):
        result[name] = estimate[key]
    result["eye_width_ui"] = bathtub_width(*read_bathtub(bathtub))
    eye_mv = min(result["eye_height_mv"], result["eye_height_worst_mv"])
    result["passes"], result["missed"] = verdict(eye_mv, result["ber"])
    return result


# ------------------------------------------------------------------------------
# Runs through signoff
# ------------------------------------------------------------------------------
def model_run(out, signoff="signoff"):
    """The model bench at the present length, whose parameter folder every length starts from."""
    command = [signoff, "sim", CONFIG, "model", "--corner", CORNER, "-j", "1", "--out", str(out)]
    say(" ".join(command))
    subprocess.run(command, cwd=ROOT)
    return out / "spec" / "model" / CORNER


def check_model_run(folder):
    folder = pathlib.Path(folder)
    log = folder / "command.log"
    if not log.is_file():
        raise SweepError(f"the model run left no log in {folder}")
    found = figures(log.read_text(errors="replace"))
    if found.get("trained_lock") != 1 or "eye_height_mv" not in found:
        raise SweepError(f"the model run in {folder} gave no trained codes and eye")
    model_params.read(folder / "params")
    return found


def lane_command(out, pkg_mm, present_mm, signoff="signoff"):
    command = [signoff, "sim", CONFIG, "lane", "--corner", CORNER, "-j", "1", "--out", str(out)]
    if pkg_mm != present_mm:
        command += ["--at", f"pkg_mm={pkg_mm:g}"]
    return command


def lane_result(out):
    """Figures of the one lane run under a signoff output folder."""
    logs = sorted((pathlib.Path(out) / "spec" / "lane").glob("*/command.log"))
    if len(logs) != 1:
        return {"complete": False, "reason": f"{len(logs)} lane logs under {out}"}
    found = figures(logs[0].read_text(errors="replace"))
    found["complete"] = all(name in found for name in LANE_FIGURES)
    if not found["complete"]:
        found["reason"] = "the lane stopped before printing " + ", ".join(
            name for name in LANE_FIGURES if name not in found)
    found["run"] = str(logs[0].parent.relative_to(ROOT) if logs[0].is_relative_to(ROOT) else logs[0].parent)
    return found


def run_lanes(lengths_mm, out, present_mm, signoff="signoff"):
    """Lanes side by side, each trained on the model at its own length."""
    started = []
    for pkg_mm in lengths_mm:
        folder = out / f"lane_{pkg_mm:g}mm"
        shutil.rmtree(folder, ignore_errors=True)
        command = lane_command(folder, pkg_mm, present_mm, signoff)
        say(" ".join(command))
        log = open(out / f"lane_{pkg_mm:g}mm.log", "w")
        process = subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
        started.append((pkg_mm, folder, process, log))
    results = {}
    for pkg_mm, folder, process, log in started:
        process.wait()
        log.close()
        results[pkg_mm] = lane_result(folder)
    return results


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------
def revision():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True)
    if done.returncode != 0:
        return "unknown revision"
    return done.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


def number(value, form):
    return "" if value is None or not np.isfinite(value) else format(value, form)


def table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(str(width) for width in widths)}", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines


def write_doc(state, path=DOC):
    results = sorted(state["results"], key=lambda item: item["pkg_mm"])
    lanes = {float(key): value for key, value in state.get("lanes", {}).items()}
    longest = longest_passing(results)
    first_failing = next((item for item in results if not item["passes"]), None)
    present = state["present_mm"]
    params = state["params"]

    lanes_at = state.get("lane_revision", state["revision"])
    lines = [
        f".. Generated by benches/package_sweep.py (make package-sweep) from runs at revision {state['revision']}"
        + (f" (lanes at {lanes_at})" if lanes_at != state["revision"] else "")
        + f": the model run {state['model_run']} and the sweep folder {state['out']}.",
        "",
        "=====================",
        "Package Length Sweep",
        "=====================",
        "",
        "1. Method",
        "=========",
        "",
        f"The bench channel's package trace (pkg_mm, {present:g} mm as built) is lengthened in steps of "
        f"{state['step_mm']:g} mm, at most to {state['max_mm']:g} mm, and the sweep stops at the first length "
        f"whose model eye is closed. Every length uses the block parameters of one model run at {CORNER}. "
        "Only the channel's pulses are taken again, with the receiver front end at the pads (pulses.sp).",
        "",
        "A length passes when the model's eye height at the sampler inputs, the lower of the aligned and the worst "
        f"aggressor phase, is at least {EYE_LIMIT_MV:g} mV (the specification's row 2) and its estimated error "
        f"rate is below {BER_LIMIT:g} (row 6). The estimate is taken at +{PPM} and -{PPM} ppm under "
        f"{SJ_UIPP:g} UIpp of {SJ_HZ / 1e6:g} MHz sinusoidal jitter. The model also assumes "
        f"{params['rj_ps']:.3g} ps rms of random jitter, {params['ring_jitter_ps']:.3g} ps rms of ring period "
        f"jitter, {params['sampler_noise_mv']:.3g} mV rms of sampler noise, {params['front_noise_mv']:.3g} mV "
        f"rms of front-end noise and sampler offsets of {params['offset_mv']:g} mV, the untrimmed limit, "
        "against the eye. The model's eye width is the "
        f"opening of its bathtub below {BER_LIMIT:g}. The specification's 0.5 UI eye width applies to the "
        "transistor lane, so the model's width is reported and not judged.",
        "",
    ]
    again = next((item for item in results if item["pkg_mm"] == present and "eye_height_mv" in item), None)
    base = state.get("model_run_figures", {})
    if again is not None and base.get("eye_height_mv") is not None:
        lines += [f"At {present:g} mm the sweep gives {again['eye_height_mv']:.1f} mV of sampler eye and an "
                  f"estimate of {again['ber']:.3g}, against {base['eye_height_mv']:.1f} mV and "
                  f"{base['ber']:.3g} from the model run whose blocks it reuses.", ""]
    counts = [item["ber_bits"] for item in results if "ber_bits" in item]
    lines += [
        "2. Results",
        "==========",
        "",
        f"The table gives every length that was run on the model at {CORNER}. The loss and crosstalk are those of "
        "the channel alone at 625 MHz. The sampler eye is the buffer's clipped swing, so the pad eye shows the "
        "channel's closing better.",
    ]
    if counts:
        lines.append(f"Each error-rate estimate is extrapolated from {min(counts):.0f} to {max(counts):.0f} "
                     "decisions at its worst aggressor phase and offset. The decision errors are the model's own "
                     "wrong decisions over every phase and offset of the estimate, noise included.")
    lines.append("")
    rows = []
    for item in results:
        rows.append([f"{item['pkg_mm']:g}", number(item.get("loss_db"), ".2f"), number(item.get("fext_db"), ".1f"),
                     number(item.get("pad_eye_mv"), ".0f"),
                     number(item.get("eye_height_mv"), ".0f"), number(item.get("eye_height_worst_mv"), ".0f"),
                     number(item.get("eye_width_ui"), ".2f"), number(item.get("ber"), ".2g"),
                     f"{item['decision_errors']:g} in {item['decisions']:g}" if "decisions" in item else "",
                     "pass" if item["passes"] else "fail: " + "; ".join(item["missed"])])
    lines += table(["pkg_mm (mm)", "Loss (dB)", "FEXT (dB)", "Pad eye height (mV)", "Sampler eye height (mV)",
                    "Sampler eye height, worst phase (mV)", "Eye width (UI)", "BER estimate",
                    "Decision errors", "Result"], rows, [7, 7, 7, 9, 9, 11, 8, 9, 10, 28])
    lines.append("")

    lines += ["3. Transistor Lane", "==================", ""]
    if lanes:
        lines += [f"The transistor lane at {CORNER}, with the extracted ring, was run at the lengths in the table. "
                  "Each lane trains the logic on the model at its own length and starts from the codes found there. "
                  "The front end is schematic. The eyes are folded over the compared bits.", ""]
        rows = []
        for pkg_mm, lane in sorted(lanes.items()):
            if lane.get("complete"):
                rows.append([f"{pkg_mm:g}", f"{lane['errors']:g} in {lane['bits_compared']:g}",
                             number(lane["eye_height_mv"], ".0f"), number(lane["eye_width_ui"], ".2f"),
                             number(lane["pad_eye_height_mv"], ".0f"), number(lane.get("eye_height_error_pct"), ".1f"),
                             lane["run"]])
            else:
                rows.append([f"{pkg_mm:g}", "not finished", "", "", "", "", lane.get("reason", "")])
        lines += table(["pkg_mm (mm)", "Errors in bits compared", "Sampler eye height (mV)",
                        "Sampler eye width (UI)", "Pad eye height (mV)", "Model sampler eye error (%)", "Run"],
                       rows, [8, 12, 10, 10, 10, 10, 40])
        lines.append("")
    else:
        lines += ["The transistor lane was not run by this sweep.", ""]

    lines += ["4. Margin", "=========", ""]
    if longest is None:
        lines.append(f"The model's eye is already closed at {present:g} mm.")
    elif first_failing is None:
        lines.append(f"The model's eye stays open up to {longest:g} mm, the longest length of the sweep, so the "
                     "margin does not run out within it.")
    else:
        lines.append(f"The model's eye stays open up to {longest:g} mm, {longest - present:g} mm beyond the "
                     f"present trace, and fails at {first_failing['pkg_mm']:g} mm "
                     f"({'; '.join(first_failing['missed'])}). The margin therefore runs out between "
                     f"{longest:g} and {first_failing['pkg_mm']:g} mm on the model at {CORNER}.")
    finished = [pkg_mm for pkg_mm, lane in sorted(lanes.items()) if lane.get("complete")]
    if finished:
        names = [f"{pkg_mm:g}" for pkg_mm in finished]
        listed = names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]
        lines += ["", f"The transistor lane ran at {listed} mm. Its few "
                  "hundred compared bits prove no low error rate, so the length at which the margin runs out is "
                  "the model's."]
    lines.append("")
    pathlib.Path(path).write_text("\n".join(lines))
    return path


def assumptions(params_folder, rj_ui):
    found = model_params.read(params_folder)
    return {"rj_ps": rj_ui * found["ui_s"] * 1e12,
            "ring_jitter_ps": float(found["ring_jitter_s"]) * 1e12,
            "sampler_noise_mv": float(found["sampler_noise_v"]) * 1e3,
            "front_noise_mv": float(found["front_noise_v"]) * 1e3,
            "offset_mv": float(np.max(np.abs(found["sampler_offset_v"]))) * 1e3}


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def sweep_model(args, state):
    base_run = args.model_run.resolve() if args.model_run else model_run(args.out / "model_run").resolve()
    found = check_model_run(base_run)
    state["model_run_figures"] = {name: found.get(name) for name in ("eye_height_mv", "ber")}
    state["model_run"] = str(base_run.relative_to(ROOT) if base_run.is_relative_to(ROOT) else base_run)
    corner = corner_of(base_run)
    # decks run here, outside signoff sim, still need the run's .spiceinit
    spice = base_run.parent.parent.parent / "spice"
    if not (spice / ".spiceinit").is_file():
        raise SweepError(f"no .spiceinit in {spice}")
    os.environ["SPICE_USERINIT_DIR"] = str(spice)
    binary = model_bench.model_binary()

    state["results"] = []
    for pkg_mm in lengths(state["present_mm"], args.step, args.max):
        say(f"model at pkg_mm = {pkg_mm:g}")
        folder = args.out / f"model_{pkg_mm:g}mm"
        result = {"pkg_mm": pkg_mm}
        # A length that the pulse bench or the harness cannot take ends the
        # sweep as a failed length, with the reason in the table.
        try:
            model_at(corner, base_run / "params", folder, pkg_mm, binary, result)
        except (blocks.BlockError, model_bench.BenchError, sparam.SimulationError) as error:
            result.update(passes=False, missed=[f"not run on the model ({str(error).splitlines()[0]})"])
        state["results"].append(result)
        for name in ("loss_db", "eye_height_mv", "eye_height_worst_mv", "eye_width_ui", "ber"):
            if name in result:
                print(f"pkg_{pkg_mm:g}mm_{name} = {result[name]:.6g}", flush=True)
        save(state, args.out)
        if not result["passes"]:
            break
    rj = next((item["rj_ui"] for item in state["results"] if "rj_ui" in item), float("nan"))
    state["params"] = assumptions(base_run / "params", rj)
    save(state, args.out)


def save(state, out):
    (out / "sweep.json").write_text(json.dumps(state, indent=1, default=str) + "\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "build" / "package")
    parser.add_argument("--model-run", type=pathlib.Path,
                        help="run folder of bench model at tt to start from, in place of a new run")
    parser.add_argument("--step", type=float, default=STEP_MM)
    parser.add_argument("--max", type=float, default=MAX_MM)
    parser.add_argument("--no-lanes", action="store_true", help="stop after the model")
    parser.add_argument("--lanes-only", action="store_true", help="lanes from the model results in --out")
    parser.add_argument("--doc-only", action="store_true", help="document from the results in --out")
    args = parser.parse_args()
    args.out = args.out.resolve()
    args.out.mkdir(parents=True, exist_ok=True)

    try:
        if args.lanes_only or args.doc_only:
            state = json.loads((args.out / "sweep.json").read_text())
        else:
            state = {"present_mm": present_length(), "step_mm": args.step, "max_mm": args.max,
                     "out": str(args.out.relative_to(ROOT) if args.out.is_relative_to(ROOT) else args.out)}
            state["revision"] = revision()
            sweep_model(args, state)

        if not (args.no_lanes or args.doc_only):
            longest = longest_passing(state["results"])
            present = state["present_mm"]
            plan = [present]
            if longest is not None and longest != present:
                plan.append(longest)
            state["lane_revision"] = revision()
            lanes = run_lanes(plan, args.out, present)
            state["lanes"] = {f"{key:g}": value for key, value in lanes.items()}
            save(state, args.out)
        write_doc(state)
    except (SweepError, blocks.BlockError, model_bench.BenchError, model_params.ParamsError,
            sparam.SimulationError, ValueError) as error:
        raise SystemExit(f"package_sweep: {error}") from None

    say(f"wrote {DOC.relative_to(ROOT)}")
    closed = [item for item in state["results"] if not item["passes"]]
    unfinished = [key for key, lane in state.get("lanes", {}).items() if not lane.get("complete")]
    if unfinished:
        raise SystemExit(f"package_sweep: lanes that did not finish: {', '.join(unfinished)} mm")
    if not closed:
        say(f"the model's eye stayed open up to {state['results'][-1]['pkg_mm']:g} mm")
    return 0


if __name__ == "__main__":
    sys.exit(main())
