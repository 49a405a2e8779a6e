#!/usr/bin/env python3
# ==============================================================================
# lane_sweep.py  lanes over crosstalk, victim tail and far-end timing
# ==============================================================================
import argparse
import csv
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "signoff/hakro_rx.toml"
RUNS = ROOT / "build" / "signoff" / "hakro_rx.sim.lane" / "spec" / "lane"
FIGURE = re.compile(r"^(\w+) = (\S+)$")

PHASES_UI = (0, 0.25, 0.5, 0.75)
DELAYS_UI = (0, 0.25, 0.5, 0.75)
OFFSETS_PPM = (300, -300)
# A start half a UI from the lock point can hold the loop for ten cycles on
# mixed votes before its pull-in, so these lanes open the window later than
# the CI lanes do.
DELAY_WINDOW_CYCLE = 32
DELAY_COLUMNS = ("data_delay_ui", "data_ppm", "errors", "bits_compared", "lead_in_bits", "window_cycle",
                 "window_net_votes", "window_allowed_votes", "window_fine_spread", "start_error_steps",
                 "fine_moved_steps", "wander_uipp", "pad_eye_height_mv", "pad_eye_width_ui", "eye_height_mv",
                 "eye_width_ui", "time_points", "cpu_deck_s", "cpu_s", "wall_s")
FINE_OFFSETS = (-1, 1)
FINE_COLUMNS = ("fine_offset", "trained_fine", "start_fine", "fine_correction", "lane_fine", "errors",
                "bits_compared", "lead_in_bits", "window_cycle", "window_net_votes", "window_allowed_votes",
                "window_fine_spread", "start_error_steps", "fine_moved_steps", "wander_uipp", "time_points",
                "cpu_deck_s", "cpu_s")
# Victim tails in mA, each half the one before, from the 1.5 mA case down
TAILS_MA = (1.5, 0.75, 0.38, 0.19, 0.094, 0.047, 0.023)
COLUMNS = ("aggressor_phase_ui", "victim_tail_ma", "errors", "bits_compared", "lead_in_bits",
           "pad_eye_height_mv", "pad_eye_width_ui", "amp_eye_height_mv", "eye_height_mv", "eye_width_ui",
           "amp_gate_offset_mv", "cpu_deck_s", "cpu_s", "wall_s")


def figures(text):
    """Figures printed by one lane, by name; a name printed twice keeps its last value."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise SystemExit(f"lane_sweep: garbled figure line {line!r}") from None
    return found


def run_batch(corner, name, values, jobs, signoff="signoff"):
    """One signoff sim call over values of one --at parameter; figures of each run."""
    at = f"{name}=" + ",".join(f"{value:g}" for value in values)
    command = [signoff, "sim", CONFIG, "lane", "--corner", corner, "--at", at, "-j", str(jobs)]
    print("lane_sweep: " + " ".join(command), flush=True)
    subprocess.run(command, cwd=ROOT)
    results = []
    for log in sorted(RUNS.glob(f"{corner}_*/command.log")):
        text = log.read_text(errors="replace")
        found = figures(text)
        found["complete"] = "wall_s" in found
        found["log"] = log
        results.append(found)
    if len(results) != len(values):
        raise SystemExit(f"lane_sweep: {len(results)} run folders for {len(values)} values of {name}")
    return results


def keep(result, folder, label):
    """Copy a run's log out of the sign-off folder, which the next call empties."""
    folder.mkdir(parents=True, exist_ok=True)
    if result["log"].is_file():
        shutil.copy(result["log"], folder / f"{label}.log")


def write_table(results, path):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS + ("complete",))
        for result in results:
            writer.writerow([f"{result[name]:g}" if name in result else "" for name in COLUMNS] +
                            [int(result["complete"])])
    print(path.read_text(), end="")


def incomplete(results):
    return [str(result["log"]) for result in results if not result["complete"]]


# ------------------------------------------------------------------------------
# Far-end delay and rate
# ------------------------------------------------------------------------------
def failure(text):
    """The last line of a lane log that says why it stopped, or a plain note."""
    reasons = [line.strip() for line in text.splitlines()
               if line.startswith(("lane:", "ValueError", "SystemExit", "RuntimeError")) or "Error:" in line]
    return reasons[-1] if reasons else "stopped without a reason in its log"


def delay_results(runs):
    """One result for each lane run folder under runs, failed runs included."""
    results = []
    for folder in sorted(path for path in runs.iterdir() if path.is_dir()):
        log = folder / "command.log"
        text = log.read_text(errors="replace") if log.is_file() else ""
        found = figures(text)
        # A lane that fails a check after its last figure ends its log with the reason.
        lines = [line for line in text.splitlines() if line.strip()]
        found["complete"] = "wall_s" in found and not lines[-1].startswith("lane:")
        found["run"] = folder.name
        found["reason"] = "" if found["complete"] else failure(text) if text else "no command.log"
        found["log"] = log
        results.append(found)
    return results


def write_delay_table(results, path, columns=DELAY_COLUMNS):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(("run",) + columns + ("result", "reason"))
        for result in results:
            verdict = "failed" if not result["complete"] else "errors" if result.get("errors", 1) > 0 else "clean"
            writer.writerow([result["run"]] + [f"{result[name]:g}" if name in result else ""
                                               for name in columns] + [verdict, result["reason"]])
    print(path.read_text(), end="")


def delay_sweep(args, signoff="signoff"):
    runs_out = args.out / "delay_runs"
    command = [signoff, "sim", CONFIG, "lane", "--corner", "tt", "-j", str(args.jobs), "--out", str(runs_out),
               "--at", "data_delay=" + ",".join(f"{value:g}" for value in DELAYS_UI),
               "--at", "data_ppm=" + ",".join(f"{value:g}" for value in OFFSETS_PPM),
               "--at", f"window_cycle={DELAY_WINDOW_CYCLE}"]
    print("lane_sweep: " + " ".join(command), flush=True)
    subprocess.run(command, cwd=ROOT)
    return finish(runs_out, args.out, "delay", DELAY_COLUMNS, len(DELAYS_UI) * len(OFFSETS_PPM))


def finish(runs_out, out, name, columns, wanted):
    """Table of every run under runs_out, failed ones included; fails if any did not finish."""
    results = delay_results(runs_out / "spec" / "lane")
    for result in results:
        keep(result, out / name, result["run"])
    write_delay_table(results, out / f"{name}.csv", columns)
    if len(results) != wanted:
        raise SystemExit(f"lane_sweep: {len(results)} lane runs for {wanted} settings")
    broken = incomplete(results)
    if broken:
        raise SystemExit(f"lane_sweep: runs that did not finish: {', '.join(broken)}")
    return 0


# ------------------------------------------------------------------------------
# Starting fine code
# ------------------------------------------------------------------------------
def fine_sweep(args, signoff="signoff"):
    runs_out = args.out / "fine_runs"
    command = [signoff, "sim", CONFIG, "lane", "--corner", "tt", "-j", str(args.jobs), "--out", str(runs_out),
               "--at", "fine_offset=" + ",".join(f"{value:d}" for value in FINE_OFFSETS)]
    print("lane_sweep: " + " ".join(command), flush=True)
    subprocess.run(command, cwd=ROOT)
    return finish(runs_out, args.out, "fine", FINE_COLUMNS, len(FINE_OFFSETS))


# ------------------------------------------------------------------------------
# Aggressor phase and victim tail
# ------------------------------------------------------------------------------
def phase_sweep(args):
    results = run_batch("ss", "aggressor_phase", PHASES_UI, args.jobs)
    for result in results:
        keep(result, args.out / "phase", f"phase_{result.get('aggressor_phase_ui', 'unknown'):g}")
    write_table(sorted(results, key=lambda result: result.get("aggressor_phase_ui", -1)), args.out / "phase.csv")
    broken = incomplete(results)
    if broken:
        raise SystemExit(f"lane_sweep: runs that did not finish: {', '.join(broken)}")
    return 0


def tail_sweep(args):
    results = []
    remaining = list(TAILS_MA)
    while remaining:
        batch, remaining = remaining[:args.jobs], remaining[args.jobs:]
        found = run_batch("ss", "victim_tail", batch, args.jobs)
        for result in found:
            keep(result, args.out / "tail", f"tail_{result.get('victim_tail_ma', 0):g}ma")
        results += found
        if incomplete(found) or any(result["errors"] > 0 for result in found):
            break
    results.sort(key=lambda result: -result.get("victim_tail_ma", 0))
    write_table(results, args.out / "tail.csv")
    broken = incomplete(results)
    if broken:
        raise SystemExit(f"lane_sweep: runs that did not finish: {', '.join(broken)}")

    least, failing = least_tail(results)
    print(f"least_tail_ma = {least['victim_tail_ma']:g}")
    print(f"least_tail_pad_eye_height_mv = {least['pad_eye_height_mv']:g}")
    if failing is None:
        print(f"no tail down to {TAILS_MA[-1]:g} mA failed")
    else:
        print(f"first_failing_tail_ma = {failing:g}")
    return 0


def least_tail(results):
    """The run of the least tail carried without error above every failing tail, and that tail (or None)."""
    failing = [result["victim_tail_ma"] for result in results if result["errors"] > 0]
    highest = max(failing) if failing else None
    clean = [result for result in results if result["errors"] == 0 and
             (highest is None or result["victim_tail_ma"] > highest)]
    if not clean:
        raise SystemExit("lane_sweep: no tail above the failing ones ran without error")
    return min(clean, key=lambda result: result["victim_tail_ma"]), highest


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("sweep", choices=["phase", "tail", "delay", "fine"])
    parser.add_argument("--jobs", type=int, default=2, help="lanes at once")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "build" / "lane")
    args = parser.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)
    sweeps = {"phase": phase_sweep, "tail": tail_sweep, "delay": delay_sweep, "fine": fine_sweep}
    return sweeps[args.sweep](args)


if __name__ == "__main__":
    sys.exit(main())
