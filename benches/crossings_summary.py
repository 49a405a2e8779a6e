#!/usr/bin/env python3
# ==============================================================================
# crossings_summary.py  block benches at the crossed corners
# ==============================================================================
import argparse
import csv
import pathlib
import re
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "benches/crossings.toml"
BENCHES = ("term", "amp", "sampler", "deser", "div", "ring_prop", "ring_quad", "ring_start", "ring")
# The lane runs at the cold slow corner alone, where the divided clocks are
# slowest against the sampling phases.
LANE_CORNERS = ("ss_cold",)
OUT = ROOT / "build" / "crossings"

ROW = re.compile(r"^row (\S+), (met|missed|not measured)\b(.*)$")
# "name = number" as meas and print write it, with ngspice's vector prefixes
FIGURE = re.compile(r"^\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(\S+)")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
LOGS = ("run.log", "post.log", "command.log")


class SummaryError(Exception):
    pass


# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
def corners(path=ROOT / CONFIG):
    """Name and temperature of each corner that the crossings configuration adds."""
    try:
        entries = tomllib.loads(pathlib.Path(path).read_text()).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SummaryError(f"{path}: {error}") from None
    found = {}
    for entry in entries:
        if "name" not in entry or not isinstance(entry.get("temp"), (int, float)):
            raise SummaryError(f"{path}: a corner lacks its name or temperature")
        found[entry["name"]] = float(entry["temp"])
    if not found:
        raise SummaryError(f"{path}: no corners")
    return found


# ------------------------------------------------------------------------------
# One run
# ------------------------------------------------------------------------------
def label(bench, corner):
    return f"{bench}@{corner}"


def pairs(path=ROOT / CONFIG):
    """Every bench and crossed corner that the table holds, block benches first."""
    found = corners(path)
    missing = [corner for corner in LANE_CORNERS if corner not in found]
    if missing:
        raise SummaryError(f"{path}: no corner {', '.join(missing)} for the lane")
    return [(bench, corner) for bench in BENCHES for corner in found] + [("lane", corner) for corner in LANE_CORNERS]


def run(bench, corner, out=OUT, signoff="signoff"):
    """signoff sim of one bench at one crossed corner, in its own folder.

    The corner's temperature is given again with --at, because a row's own
    temperatures would otherwise replace it. Rows with samples are left out,
    so the bench runs once.
    """
    temp = corners()[corner]
    folder = out / "runs" / label(bench, corner)
    command = [signoff, "sim", CONFIG, bench, "--corner", corner, "--at", f"temp={temp:g}", "--samples", "0",
               "-j", "1", "--out", str(folder)]
    (out / "logs").mkdir(parents=True, exist_ok=True)
    with open(out / "logs" / f"{label(bench, corner)}.out", "w") as log:
        log.write("$ " + " ".join(command) + "\n")
        log.flush()
        done = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    (out / "logs" / f"{label(bench, corner)}.rc").write_text(f"{done.returncode}\n")
    return done.returncode


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------
def log_figures(text, found=None):
    """Every value of each figure in a log, by name in the order first printed."""
    found = {} if found is None else found
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and NUMBER.fullmatch(match.group(2).rstrip(",")):
            found.setdefault(match.group(1).lower(), []).append(float(match.group(2).rstrip(",")))
    return found


def shown(values):
    """One value as printed, or the span of several as signoff sim prints it."""
    low, high = min(values), max(values)
    return f"{low:.5g}" if low == high else f"{low:.5g}..{high:.5g}"


def run_figures(folder, bench):
    """Figures of every run folder of the bench under a signoff sim output folder."""
    runs = sorted(path for path in (folder / "spec" / bench).glob("*") if path.is_dir())
    found = {}
    for path in runs:
        for name in LOGS:
            if (path / name).is_file():
                log_figures((path / name).read_text(errors="replace"), found)
    return {name: shown(values) for name, values in found.items()}


def read_output(text, bench):
    """Summary lines, rows and faults from the stdout of signoff sim on one bench.

    A run is good only when signoff printed a summary line for the bench that
    reports no failed run, and a row line for every row it judged.
    """
    summaries, rows, faults = [], [], []
    for line in text.splitlines():
        if line.startswith("row "):
            match = ROW.match(line)
            if not match:
                faults.append(f"unread row line: {line}")
                continue
            name, status, rest = match.groups()
            rows.append((name, status, rest.lstrip(" :").strip()))
        elif line.startswith(f"{bench} ") and ": " in line:
            summary = line.split(": ", 1)[1]
            summaries.append(summary)
            if "runs failed" in summary or "exited with" in summary or summary.startswith("ngspice:") or \
                    "no line 'name = number' was printed" in summary:
                faults.append(summary)
        elif line.startswith("SIGNOFF ERROR") or line.startswith("Traceback"):
            faults.append(line)
    if not summaries:
        faults.append("signoff sim printed no summary line for the bench")
    return summaries, rows, faults


def result(bench, corner, out=OUT):
    """Everything known of one bench at one corner, failed or not."""
    name = label(bench, corner)
    output = out / "logs" / f"{name}.out"
    code = out / "logs" / f"{name}.rc"
    entry = {"bench": bench, "corner": corner, "figures": {}, "rows": [], "faults": []}
    if not output.is_file() or not code.is_file():
        entry["faults"].append("not run, or stopped before it finished")
        return entry
    _, entry["rows"], entry["faults"] = read_output(output.read_text(errors="replace"), bench)
    entry["figures"] = run_figures(out / "runs" / name, bench)
    if not entry["figures"]:
        entry["faults"].append("no figure in the run logs")
    try:
        returned = int(code.read_text().strip())
    except ValueError:
        returned = None
    missed = any(status != "met" for _, status, _ in entry["rows"])
    if returned is None or returned != 0 and not missed and not entry["faults"]:
        entry["faults"].append(f"signoff sim exited with {code.read_text().strip() or 'nothing'}")
    return entry


def verdict(entry):
    """failed, missed, not measured or met, the first that applies."""
    statuses = {status for _, status, _ in entry["rows"]}
    if entry["faults"]:
        return "failed"
    for status in ("missed", "not measured"):
        if status in statuses:
            return status
    return "met"


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------
def write_tables(entries, out=OUT):
    """summary.md for reading and summary.csv with one line a figure or row."""
    lines = ["| Bench | Corner | Result | Rows | Figures |", "|---|---|---|---|---|"]
    for entry in entries:
        rows = "<br>".join(f"{name}: {status} {text}".strip() for name, status, text in entry["rows"]) or "none"
        faults = "<br>".join(f"failed: {fault}" for fault in entry["faults"])
        figures = ", ".join(f"{name}={value}" for name, value in entry["figures"].items()) or "none"
        cells = [entry["bench"], entry["corner"], verdict(entry), "<br>".join(filter(None, [faults, rows])), figures]
        lines.append("| " + " | ".join(cell.replace("|", "/") for cell in cells) + " |")
    (out / "summary.md").write_text("\n".join(lines) + "\n")

    with open(out / "summary.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(("bench", "corner", "kind", "name", "value", "status"))
        for entry in entries:
            for fault in entry["faults"]:
                writer.writerow((entry["bench"], entry["corner"], "run", "", "", f"failed: {fault}"))
            for name, status, text in entry["rows"]:
                writer.writerow((entry["bench"], entry["corner"], "row", name, text, status))
            for name, value in entry["figures"].items():
                writer.writerow((entry["bench"], entry["corner"], "figure", name, value, ""))


def table(out=OUT):
    entries = [result(bench, corner, out) for bench, corner in pairs()]
    write_tables(entries, out)
    for entry in entries:
        print(f"{entry['bench']:<12} {entry['corner']:<16} {verdict(entry)}")
    bad = [entry for entry in entries if verdict(entry) != "met"]
    print(f"crossings: {len(entries) - len(bad)} of {len(entries)} met; table in {out / 'summary.md'}")
    return 1 if bad else 0


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("action", choices=["run", "table", "list"])
    parser.add_argument("bench", nargs="?", choices=BENCHES + ("lane",))
    parser.add_argument("corner", nargs="?")
    parser.add_argument("--out", type=pathlib.Path, default=OUT)
    args = parser.parse_args()
    try:
        if args.action == "list":
            print(" ".join(label(bench, corner) for bench, corner in pairs()))
            return 0
        if args.action == "table":
            return table(args.out)
        if (args.bench, args.corner) not in pairs():
            raise SummaryError(f"run takes one of {', '.join(label(*pair) for pair in pairs())}")
        run(args.bench, args.corner, args.out)
        return 0
    except SummaryError as error:
        raise SystemExit(f"crossings: {error}") from None


if __name__ == "__main__":
    sys.exit(main())
