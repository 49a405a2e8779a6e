#!/usr/bin/env python3
# ==============================================================================
# lane_check.py  verdict of a lane run by signoff sim
# ==============================================================================
import re
import subprocess
import sys

# Figures the lane prints only when it is given the model's eye heights
OPTIONAL_FIGURES = {"eye_height_error_pct", "amp_eye_height_error_pct"}

ROW = re.compile(r"^row (\S+), (met|missed|not measured)\b(.*)$")
NO_LINE = re.compile(r"no line '(\w+) = number' was printed")


def verdict(text):
    """(passed, report lines) from the stdout of signoff sim on one lane bench.

    A row passes when met. A row not measured passes only when its figure is
    one the lane prints on request and the run was not asked for it.
    """
    met, missed, unmeasured, failed = [], [], [], []
    for line in text.splitlines():
        if not line.startswith("row "):
            continue
        found = ROW.match(line)
        if not found:
            failed.append(f"unread row line: {line}")
            continue
        name, status, rest = found.groups()
        if status == "met":
            met.append(name)
        elif status == "missed":
            missed.append(f"{name}{rest}")
        else:
            figure = NO_LINE.search(rest)
            if figure and figure.group(1) in OPTIONAL_FIGURES:
                unmeasured.append(f"{name} (the lane prints {figure.group(1)} only with the model's eye height)")
            else:
                failed.append(f"{name} not measured{rest}")

    report = [f"lane rows met: {', '.join(met) if met else 'none'}"]
    report += [f"lane row missed: {line}" for line in missed]
    report += [f"lane row failed: {line}" for line in failed]
    report += [f"lane row not measured: {line}" for line in unmeasured]
    passed = bool(met) and not missed and not failed
    report.append("lane: PASS on the rows measured" if passed else "lane: FAIL")
    return passed, report


def main():
    command = sys.argv[1:]
    if not command:
        raise SystemExit("usage: lane_check.py signoff sim CONFIG BENCH [options]")
    lines = []
    with subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True) as process:
        for line in process.stdout:
            sys.stdout.write(line)
            sys.stdout.flush()
            lines.append(line)
    passed, report = verdict("".join(lines))
    print("\n".join(report))
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
