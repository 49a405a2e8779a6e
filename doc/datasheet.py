#!/usr/bin/env python3
# ==============================================================================
# datasheet.py  receive lane datasheet from sign-off runs
# ==============================================================================
import argparse
import csv
import fnmatch
import math
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))

import png_source  # noqa: E402

SCRIPT = "doc/datasheet.py"
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
NETLISTS = {"schematic", "layout", "configured"}
STATUS = re.compile(r"(met|missed|not measured)(?: on the (?:schematic|layout|extracted layout|model))?"
                    r"( \(stretch\))?")
LIMIT_PART = re.compile(r"at (least|most) (\S+)")
LIST_MARK = re.compile(r"([-+*•]|\d+[.)]|[a-zA-Z#][.)]|\((\d+|[a-zA-Z#]|[ivxlcdm]+|[IVXLCDM]+)\))(\s|$)")

# Benches whose figures do not come from simulated cells, by name. Every
# other bench takes its source from its cell list and the [[cell]] entries.
SOURCE_BY_BENCH = {
    "model":   "model",
    "logic":   "RTL",
    "cosim":   "RTL and kit cells",
    "channel": "channel model",
    "flow":    "routed logic",
}

LANE_RATE_BPS = 1.25e9


class DatasheetError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {text!r} is not finite")
    return value


def figure(value):
    text = f"{value:.5g}"
    return "0" if text == "-0" else text


def read_text(path):
    try:
        return pathlib.Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from None


# ------------------------------------------------------------------------------
# Sign-off outputs
# ------------------------------------------------------------------------------
def table_cells(line, where):
    if not (line.startswith("|") and line.endswith("|")):
        raise DatasheetError(f"{where}: not a table line: {line!r}")
    # A pipe inside a cell comes escaped as \|.
    return [cell.replace("\\|", "|").strip() for cell in re.split(r"(?<!\\)\|", line[1:-1])]


def read_table(path):
    """Rows of a sign-off table.md, as dicts keyed by its own column names."""
    lines = read_text(path).splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if len(lines) < 2:
        raise DatasheetError(f"{path}: no header and rule")
    header = table_cells(lines[0], f"{path}:1")
    if header != TABLE_HEADER:
        raise DatasheetError(f"{path}:1: columns {header} are not {TABLE_HEADER}")
    rule = table_cells(lines[1], f"{path}:2")
    if len(rule) != len(header) or any(not re.fullmatch(r":?-{3,}:?", cell) for cell in rule):
        raise DatasheetError(f"{path}:2: not the header rule: {lines[1]!r}")

    rows = []
    for line_number, line in enumerate(lines[2:], start=3):
        cells = table_cells(line, f"{path}:{line_number}")
        if len(cells) != len(header):
            raise DatasheetError(f"{path}:{line_number}: {len(cells)} cells against {len(header)} columns")
        row = dict(zip(header, cells))
        match = STATUS.fullmatch(row["Status"])
        if not match:
            raise DatasheetError(f"{path}:{line_number}: unknown status {row['Status']!r}")
        row["state"] = match.group(1)
        row["stretch"] = bool(match.group(2))
        row["line"] = f"{path}:{line_number}"
        rows.append(row)
    if not rows:
        raise DatasheetError(f"{path}: the table has no rows")
    return rows


def read_values(path):
    text = read_text(path)
    reader = csv.reader(text.splitlines())
    try:
        header = next(reader)
    except StopIteration:
        raise DatasheetError(f"{path}: empty") from None
    if header != VALUES_HEADER:
        raise DatasheetError(f"{path}:1: columns {header} are not {VALUES_HEADER}")
    values = []
    for cells in reader:
        where = f"{path}:{reader.line_num}"
        if len(cells) != len(header):
            raise DatasheetError(f"{where}: {len(cells)} fields against {len(header)} columns")
        entry = dict(zip(header, cells))
        if entry["netlist"] not in NETLISTS:
            raise DatasheetError(f"{where}: unknown netlist {entry['netlist']!r}")
        entry["value"] = number(entry["value"], where)
        entry.update(parse_where(entry["where"], where))
        values.append(entry)
    return values


def parse_where(text, where):
    """Corner, temperature and mismatch sample of a Where entry."""
    match = re.fullmatch(r"(\w+)(?: temp=(-?\d+(?:\.\d+)?))?(?: sample (\d+))?", text)
    if not match:
        raise DatasheetError(f"{where}: unparsed place {text!r}")
    corner, temp, sample = match.groups()
    return {"corner": corner, "temp": None if temp is None else float(temp),
            "sample": None if sample is None else int(sample)}


def read_figures(path):
    """Lines 'name = number' of a bench's command.log."""
    found = {}
    for line_number, line in enumerate(read_text(path).splitlines(), start=1):
        # benches print their measured codes as comment lines
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise DatasheetError(f"{path}:{line_number}: unparsed line {line!r}")
        found[match.group(1)] = number(match.group(2), f"{path}:{line_number}")
    return found


def read_pending(path):
    entries = {}
    for line_number, line in enumerate(read_text(path).splitlines(), start=1):
        if not line.strip():
            continue
        key, _, reason = line.strip().partition(" ")
        if not reason.strip():
            raise DatasheetError(f"{path}:{line_number}: pending entry {key!r} has no reason")
        entries[key] = reason.strip()
    return entries


def pending_reason(pending, key):
    """Reason of the pending row that covers KEY: its own, or one with * in it."""
    if key in pending:
        return pending[key]
    for pattern, reason in pending.items():
        if "*" in pattern and fnmatch.fnmatchcase(key, pattern):
            return reason
    return None


# ------------------------------------------------------------------------------
# Package trace sweep
# ------------------------------------------------------------------------------
def list_table_rows(text, heading_title, where):
    """Body rows of the first list-table under HEADING_TITLE in a reST text."""
    lines = text.splitlines()
    try:
        start = next(i for i, line in enumerate(lines[:-1])
                     if line.strip() == heading_title and set(lines[i + 1].strip()) == {"="})
    except StopIteration:
        raise DatasheetError(f"{where}: no section {heading_title!r}") from None
    rows, row, in_table = [], None, False
    for line in lines[start + 2:]:
        # A table's cells are indented, so the first line at the margin after
        # it (text or the next heading) ends it.
        if in_table and row is not None and line and not line.startswith(" "):
            break
        if line.startswith(".. list-table::"):
            if in_table:
                break
            in_table = True
            continue
        if not in_table:
            continue
        if line.startswith("   * - "):
            row = [line[7:].strip()]
            rows.append(row)
        elif line.startswith("     - ") and row is not None:
            row.append(line[7:].strip())
        elif line.strip() and not line.startswith("   :") and row is not None:
            row[-1] += " " + line.strip()
    if len(rows) < 2:
        raise DatasheetError(f"{where}: section {heading_title!r} holds no table rows")
    header, body = rows[0], rows[1:]
    if any(len(cells) != len(header) for cells in body):
        raise DatasheetError(f"{where}: a row of {heading_title!r} has not {len(header)} cells")
    return [dict(zip(header, cells)) for cells in body]


def package_summary(path):
    """Model lengths that pass and fail, and the lane's errors, from the sweep document."""
    text = read_text(path)
    first = text.splitlines()[0] if text else ""
    match = re.search(r"runs at revision (\w+)", first)
    if not match:
        raise DatasheetError(f"{path}: the first line names no revision of its runs")
    model = list_table_rows(text, "2. Results", path)
    lane = list_table_rows(text, "3. Transistor Lane", path)
    for row in model + lane:
        if "pkg_mm (mm)" not in row:
            raise DatasheetError(f"{path}: a table has no pkg_mm column")
    passed = [number(row["pkg_mm (mm)"], path) for row in model if row.get("Result") == "pass"]
    failed = [row for row in model if row.get("Result", "").startswith("fail")]
    return {"revision": match.group(1), "model": model, "passed": passed, "failed": failed, "lane": lane}


def package_section(path):
    summary = package_summary(path)
    if summary["passed"]:
        text = (f"The model at tt passes from {summary['passed'][0]:g} to {summary['passed'][-1]:g} mm of package "
                f"trace")
    else:
        text = "The model at tt passes at no package length"
    if summary["failed"]:
        first = summary["failed"][0]
        text += (f", and the margin runs out at {number(first['pkg_mm (mm)'], path):g} mm "
                 f"({first['Result']})")
    text += (". The package trace is 30 mm as built. The figures below come from make package-sweep at "
             f"revision {summary['revision']} (Package Length Sweep document): the model at every length, and "
             "the typical transistor lane, with the extracted ring, at the lengths named. The lane's few hundred "
             "bits prove no error rate.")
    body = [[row["pkg_mm (mm)"], row.get("Pad eye height (mV)", "–"),
             row.get("Sampler eye height, worst phase (mV)", "–"), row.get("Eye width (UI)", "–"),
             row.get("BER estimate", "–"), row.get("Result", "–")] for row in summary["model"]]
    lines = paragraph(text)
    lines += list_table(["pkg_mm (mm)", "Pad eye height, model (mV)", "Sampler eye height, worst phase, model (mV)",
                         "Eye width, model (UI)", "Error rate estimate, model", "Result"],
                        body, [10, 14, 18, 12, 14, 32])
    lane_body = [[row["pkg_mm (mm)"], row.get("Errors in bits compared", "–"),
                  row.get("Sampler eye height (mV)", "–"), row.get("Sampler eye width (UI)", "–"),
                  row.get("Pad eye height (mV)", "–")] for row in summary["lane"]]
    lines += list_table(["pkg_mm (mm)", "Lane errors in bits compared", "Sampler eye height, lane (mV)",
                         "Sampler eye width, lane (UI)", "Pad eye height, lane (mV)"],
                        lane_body, [12, 22, 22, 22, 22])
    return lines


# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------
def load_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def read_config(path):
    """Corners, benches, cells and rows of a sign-off configuration and its includes."""
    path = pathlib.Path(path)
    root = path.parent.parent
    main = load_toml(path)
    config = {"name": path.stem, "path": path, "root": root, "corners": [], "benches": {},
              "cells": {}, "specs": [], "spice": main.get("spice", {})}
    for source in [path] + [root / name for name in main.get("include", [])]:
        data = main if source == path else load_toml(source)
        config["corners"] += data.get("corner", [])
        for bench in data.get("bench", []):
            config["benches"][bench["name"]] = bench
        for cell in data.get("cell", []):
            config["cells"][cell["name"]] = cell
        for spec in data.get("spec", []):
            config["specs"].append({**spec, "origin": source})
    if not config["corners"]:
        raise DatasheetError(f"{path}: no [[corner]]")
    names = [spec["name"] for spec in config["specs"]]
    if len(set(names)) != len(names):
        raise DatasheetError(f"{path}: a row name is given twice")
    return config


def bench_cells(bench):
    cells = bench.get("cell", [])
    return [cells] if isinstance(cells, str) else list(cells)


def included_cells(config):
    found = []
    for name in config["spice"].get("include", []):
        match = re.fullmatch(r"cells/(\w+)\.sp", name)
        if match:
            found.append(match.group(1))
    return found


def bench_source(config, name):
    """Source of a bench's figures, with its extracted and schematic cells."""
    bench = config["benches"].get(name)
    if bench is None and name not in SOURCE_BY_BENCH:
        raise DatasheetError(f"{config['path']}: no [[bench]] {name} and no source for it")
    cells = bench_cells(bench or {})
    if not cells and name not in SOURCE_BY_BENCH:
        raise DatasheetError(f"{config['path']}: bench {name} lists no cells and has no source")
    extracted = [cell for cell in cells if "extracted" in config["cells"].get(cell, {})]
    schematic = [cell for cell in cells + included_cells(config) if cell not in extracted] if cells else []
    if name in SOURCE_BY_BENCH:
        label = SOURCE_BY_BENCH[name]
    elif extracted and schematic:
        label = "extracted " + ", ".join(extracted) + " and schematic"
    elif extracted:
        label = "extracted layout"
    else:
        label = "schematic"
    return label, extracted, schematic


def check_netlists(config, run, rows):
    """Hold the extracted cells of each bench's runs to the configuration's."""
    for bench in sorted({row["bench"] for row in rows if row["entries"]}):
        if bench not in config["benches"]:
            continue
        _, extracted, _ = bench_source(config, bench)
        folders = sorted(path for path in (run / "spec" / bench).glob("*") if path.is_dir())
        if not folders:
            raise DatasheetError(f"{run / 'spec' / bench}: no run folders of bench {bench}")
        for folder in folders:
            text = read_text(folder / "cells.spice")
            found = re.findall(r"^\* (\w+), extracted by ", text, re.M)
            if sorted(found) != sorted(extracted):
                raise DatasheetError(f"{folder / 'cells.spice'}: extracted cells {found or 'none'}, but the "
                                     f"configuration gives {extracted or 'none'}")


def parse_limit(text, where):
    parts = [part.strip() for part in text.split(",")]
    found = {}
    for part in parts:
        match = LIMIT_PART.fullmatch(part)
        if not match:
            raise DatasheetError(f"{where}: unparsed limit {text!r}")
        key = "min" if match.group(1) == "least" else "max"
        found[key] = number(match.group(2), where)
    return found


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------
def worst(entries, spec):
    """Entry nearest its limit, the first of equals."""
    def margin(entry):
        sides = []
        if "min" in spec:
            sides.append(entry["value"] - spec["min"])
        if "max" in spec:
            sides.append(spec["max"] - entry["value"])
        return min(sides)
    best = None
    for entry in entries:
        if best is None or margin(entry) < margin(best):
            best = entry
    return best


def close(first, second):
    return abs(first - second) <= 1e-4 * max(abs(first), abs(second)) + 1e-300


def build_rows(config, table, values, revision, pending):
    """One record a row, matched between table.md, values.csv and the configuration."""
    by_title = {}
    for spec in config["specs"]:
        title = spec.get("about", spec["name"])
        if title in by_title:
            raise DatasheetError(f"{config['path']}: rows {by_title[title]['name']} and {spec['name']} "
                                 f"share the title {title!r}")
        by_title[title] = spec
    specs = {spec["name"]: spec for spec in config["specs"]}
    corner_names = [corner["name"] for corner in config["corners"]]
    for entry in values:
        if entry["row"] not in specs:
            raise DatasheetError(f"values of unknown row {entry['row']!r}")
        if entry["corner"] not in corner_names:
            raise DatasheetError(f"row {entry['row']}: unknown corner {entry['corner']!r}")

    rows = []
    seen = set()
    for line in table:
        spec = by_title.get(line["Row"])
        if spec is None:
            raise DatasheetError(f"{line['line']}: row {line['Row']!r} is in no [[spec]] of {config['name']}")
        if spec["name"] in seen:
            raise DatasheetError(f"{line['line']}: row {spec['name']} appears twice")
        seen.add(spec["name"])
        where = f"{line['line']} ({spec['name']})"
        limit = parse_limit(line["Limit"], where)
        expected = {key: float(spec[key]) for key in ("min", "max") if key in spec}
        if limit.keys() != expected.keys() or any(not close(limit[key], expected[key]) for key in limit):
            raise DatasheetError(f"{where}: limit {line['Limit']!r} is not the configuration's")
        unit = spec.get("unit", "")
        if line["Unit"] != unit:
            raise DatasheetError(f"{where}: unit {line['Unit']!r} is not the configuration's {unit!r}")
        if bool(spec.get("stretch", False)) != line["stretch"]:
            raise DatasheetError(f"{where}: stretch marking differs from the configuration")

        entries = [entry for entry in values if entry["row"] == spec["name"]]
        for entry in entries:
            if entry["unit"] != unit:
                raise DatasheetError(f"{where}: values in {entry['unit']!r}, not {unit!r}")
        if line["state"] == "not measured":
            if entries or any(line[key] for key in ("Worst", "Where", "Least", "Greatest")):
                raise DatasheetError(f"{where}: not measured, yet it holds figures")
        else:
            if not entries:
                raise DatasheetError(f"{where}: {line['state']} with no values")
            least = number(line["Least"], where)
            greatest = number(line["Greatest"], where)
            low = min(entry["value"] for entry in entries)
            high = max(entry["value"] for entry in entries)
            if not (close(least, low) and close(greatest, high)):
                raise DatasheetError(f"{where}: table spans {least:g} to {greatest:g}, "
                                     f"values span {low:g} to {high:g}")

        bench = spec["figure"].split(".")[0]
        source, _, _ = bench_source(config, bench)
        key = f"{config['name']}:spec:{spec['name']}"
        rows.append({
            "name": spec["name"], "title": line["Row"], "limit": line["Limit"], "unit": unit,
            "spec": spec, "state": line["state"], "stretch": line["stretch"], "entries": entries,
            "bench": bench, "bench_exists": bench in config["benches"], "source": source,
            "config": config["name"], "revision": revision,
            "specification": spec["origin"].name.endswith(".limits.toml"),
            "pending": pending_reason(pending, key),
            "typical": [corner["name"] for corner in config["corners"] if corner.get("process") == "tt"],
        })
    missing = [spec["name"] for spec in config["specs"] if spec["name"] not in seen]
    if missing:
        raise DatasheetError(f"{config['name']}: rows missing from the table: {', '.join(missing)}")
    return rows


def corner_lines(row, corner):
    """Figures of a row at one corner, as the lines of its cell."""
    entries = [entry for entry in row["entries"] if entry["corner"] == corner]
    if not entries:
        allowed = row["spec"].get("corners")
        if allowed is None and "samples" in row["spec"]:
            allowed = row["typical"]
        if allowed is not None and corner not in allowed:
            return ["not run"]
        if row["state"] == "not measured":
            return ["not measured"]
        raise DatasheetError(f"row {row['name']}: no value at corner {corner}")

    lines = []
    plain = [entry for entry in entries if entry["temp"] is None and entry["sample"] is None]
    heated = sorted((entry for entry in entries if entry["temp"] is not None and entry["sample"] is None),
                    key=lambda entry: entry["temp"])
    sampled = [entry for entry in entries if entry["sample"] is not None]
    if len(plain) > 1:
        raise DatasheetError(f"row {row['name']}: {len(plain)} values at corner {corner}")
    lines += [figure(entry["value"]) for entry in plain]
    lines += [f"{figure(entry['value'])} at {entry['temp']:g} °C" for entry in heated]
    if sampled:
        chosen = worst(sampled, row["spec"])
        lines.append(f"{figure(chosen['value'])}, worst of {len(sampled)} samples (sample {chosen['sample']})")
    return lines


def status_text(row):
    text = row["state"]
    if row["stretch"]:
        text += " (stretch)"
    return text


def run_text(row):
    if not row["bench_exists"]:
        return f"no {row['bench']} bench in {row['config']}, {row['revision']}"
    return f"{row['config']} {row['bench']}, {row['revision']}"


# ------------------------------------------------------------------------------
# reST
# ------------------------------------------------------------------------------
def escape(text):
    text = re.sub(r"([\\*`|])", r"\\\1", text)
    text = re.sub(r"_(?=\s|$|[,.;:)])", r"\\_", text)
    # A cell that starts like a list item or is all punctuation would not
    # stay a paragraph.
    if LIST_MARK.match(text) or re.fullmatch(r"[^\w\s\\]+", text):
        text = "\\" + text
    return text


def list_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: " + " ".join(str(w) for w in widths), ""]
    for row in [header] + rows:
        for index, cell in enumerate(row):
            cell = [cell] if isinstance(cell, str) else list(cell)
            mark = "   * - " if index == 0 else "     - "
            if len(cell) == 1:
                lines.append(mark + escape(cell[0]))
            else:
                lines.append(mark + "| " + escape(cell[0]))
                lines += ["       | " + escape(text) for text in cell[1:]]
    lines.append("")
    return lines


def heading(title, mark="="):
    return [title, mark * len(title), ""]


def paragraph(text):
    words, lines, line = text.split(), [], ""
    for word in words:
        if line and len(line) + 1 + len(word) > 110:
            lines.append(line)
            line = word
        else:
            line = f"{line} {word}" if line else word
    return lines + [line, ""]


def corner_title(corner):
    return f"{corner['name']} ({corner['vdd']:.2f} V, {corner['temp']:g} °C)"


def title_lines(row):
    return [row["title"]] if row["title"] == row["name"] else [row["title"], f"({row['name']})"]


def rows_table(rows, config):
    corners = config["corners"]
    header = ["Row", "Limit"] + [corner_title(corner) for corner in corners] + ["Unit", "Run", "Source", "Status"]
    body = []
    for row in rows:
        body.append([title_lines(row), row["limit"]] + [corner_lines(row, corner["name"]) for corner in corners]
                    + [row["unit"] or "–", run_text(row), row["source"], status_text(row)])
    widths = [24, 9] + [10] * len(corners) + [6, 10, 10, 8]
    return list_table(header, body, widths)


def unmet_table(rows):
    unmet = [row for row in rows if row["state"] != "met"]
    if not unmet:
        return paragraph("Every row is met.")
    body = []
    for row in unmet:
        reason = row["pending"] or "no entry in the pending list"
        body.append([title_lines(row), status_text(row), reason])
    return (paragraph("The rows that are not met are listed below with the reason that the pending list gives.")
            + list_table(["Row", "Status", "Pending reason"], body, [30, 12, 58]))


def sample_table(rows):
    lines = []
    for row in rows:
        sampled = sorted((entry for entry in row["entries"] if entry["sample"] is not None),
                         key=lambda entry: entry["sample"])
        if not sampled:
            continue
        corner = sampled[0]["corner"]
        lines += paragraph(f"The mismatch samples of {row['name']} at {corner} ({row['unit']}) are listed below, "
                           f"against a limit of {row['limit']}.")
        per_line = 10
        body = []
        for start in range(0, len(sampled), per_line):
            chunk = sampled[start:start + per_line]
            body.append([f"{chunk[0]['sample']} to {chunk[-1]['sample']}"]
                        + [figure(entry["value"]) for entry in chunk]
                        + [""] * (per_line - len(chunk)))
        lines += list_table(["Samples"] + [f"+{index}" for index in range(per_line)], body,
                            [12] + [8] * per_line)
    return lines


def source_table(configs, revision):
    body = []
    for config in configs:
        for name in sorted(config["benches"]):
            label, extracted, schematic = bench_source(config, name)
            bench = config["benches"][name]
            cells = []
            if extracted:
                cells.append("extracted: " + ", ".join(extracted))
            if schematic:
                cells.append("schematic: " + ", ".join(schematic))
            body.append([f"{config['name']} {name}", label, cells or ["none"],
                         bench.get("command", bench.get("deck", ""))])
    return list_table(["Bench", "Source", "Cells", "Command or deck"], body, [16, 18, 40, 26])


# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
ANALOG_PORTS = {
    "pad_p":  ("input",  "lane pads, 100 Ω across them, coupled to the amplifier by kit capacitors"),
    "pad_n":  ("input",  "lane pads, 100 Ω across them, coupled to the amplifier by kit capacitors"),
    "iref":   ("input",  "50 µA reference current from the bench"),
    "en":     ("input",  "ring enable from rx_logic"),
    "band":   ("input",  "ring band code, the same on all eight nodes"),
    "fine":   ("input",  "ring fine DAC code"),
    "pup":    ("input",  "proportional DAC step up"),
    "pdn":    ("input",  "proportional DAC step down"),
    "kp":     ("input",  "proportional step size"),
    "q":      ("output", "deserialised data and edge samples, retimed to ck156, each driving one flop input "
                         "and 15 fF of route"),
    "ck312":  ("output", "ring clock divided by 2 (312.5 MHz) that drives the logic's clock-tree root (one clkbuf_16) "
                         "and up to 25 fF of route"),
    "ck156":  ("output", "ring clock divided by 4 (156.25 MHz) that drives the logic's clock-tree root (one clkbuf_16) "
                         "and up to 40 fF of route"),
    "ck78":   ("output", "ring clock divided by 8, the word clock (78.125 MHz) that drives the logic's clock-tree root "
                         "(one clkbuf_16) and up to 45 fF of route"),
    "vdd":    ("supply", "1.8 V receiver supply"),
    "vss":    ("supply", "ground"),
}

LOGIC_PORTS = {
    "refclk":  "78.125 MHz reference clock from the bench",
    "rst_n":   "reset, asserted low",
    "ck312":   "ring clock divided by 2",
    "ck156":   "ring clock divided by 4",
    "ck78":    "word clock",
    "q":       "deserialiser word",
    "addr":    "host register address",
    "wr":      "host write strobe",
    "wdata":   "host write data",
    "rdata":   "host read data",
    "en":      "ring enable",
    "band":    "ring band code",
    "fine":    "ring fine code",
    "pup":     "proportional step up",
    "pdn":     "proportional step down",
    "kp":      "proportional step size",
    "data":    "received word on ck78",
    "lock":    "lock indication",
    "timeout": "time-out flag",
}


def subckt_ports(path, name):
    lines = read_text(path).splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            ports = words[2:]
            for follow in lines[index + 1:]:
                if not follow.startswith("+"):
                    break
                ports += follow[1:].split()
            return ports
    raise DatasheetError(f"{path}: no .subckt {name}")


def buses(ports):
    """Port names with numbered bits joined into NAME[high:low]."""
    joined, order = {}, []
    for port in ports:
        match = re.fullmatch(r"([a-z_]+?)(\d+)", port)
        base = match.group(1) if match and port not in ANALOG_PORTS else port
        if base not in joined:
            joined[base] = []
            order.append(base)
        if base != port:
            joined[base].append(int(match.group(2)))
    named = []
    for base in order:
        bits = joined[base]
        named.append((base, f"{base}[{max(bits)}:{min(bits)}]" if bits else base, len(bits) or 1))
    return named


def module_ports(path, name):
    text = read_text(path)
    match = re.search(rf"module\s+{name}\s*\((.*?)\);", text, re.S)
    if not match:
        raise DatasheetError(f"{path}: no module {name}")
    ports = []
    for part in match.group(1).split(","):
        part = part.strip()
        declared = re.fullmatch(r"(input|output)\s+logic\s*(?:\[(\d+):(\d+)\])?\s*(\w+)", part)
        if not declared:
            raise DatasheetError(f"{path}: unparsed port {part!r}")
        direction, high, low, port = declared.groups()
        width = 1 if high is None else int(high) - int(low) + 1
        ports.append((port, direction, width))
    return ports


def ports_section(root):
    lines = paragraph("The analog top level (cells/hakro_rx.sp) has the ports listed below. The synthesised "
                      "logic drives the ring's codes through kit inverters on its own supply.")
    body, described = [], set()
    for base, label, width in buses(subckt_ports(root / "cells/hakro_rx.sp", "hakro_rx")):
        if base not in ANALOG_PORTS:
            raise DatasheetError(f"port {label} of hakro_rx has no description")
        described.add(base)
        direction, text = ANALOG_PORTS[base]
        body.append([label, direction, str(width), text])
    stale = set(ANALOG_PORTS) - described
    if stale:
        raise DatasheetError(f"described ports missing from hakro_rx: {', '.join(sorted(stale))}")
    lines += list_table(["Port", "Direction", "Width", "Function"], body, [16, 12, 8, 64])

    lines += paragraph("The logic's top module (rtl/rx_logic.sv) has the ports listed below.")
    body = []
    ports = module_ports(root / "rtl/rx_logic.sv", "rx_logic")
    for port, direction, width in ports:
        if port not in LOGIC_PORTS:
            raise DatasheetError(f"port {port} of rx_logic has no description")
        label = f"{port}[{width - 1}:0]" if width > 1 else port
        body.append([label, direction, str(width), LOGIC_PORTS[port]])
    stale = set(LOGIC_PORTS) - {port for port, _, _ in ports}
    if stale:
        raise DatasheetError(f"described ports missing from rx_logic: {', '.join(sorted(stale))}")
    return lines + list_table(["Port", "Direction", "Width", "Function"], body, [16, 12, 8, 64])


# ------------------------------------------------------------------------------
# Energy
# ------------------------------------------------------------------------------
# block, row of its own bench, instances in the lane
ENERGY_BLOCKS = [
    ("rx_amp",  "amp_current",     1),
    ("rx_buf",  "buf_current",     1),
    ("rx_bias", "bias_current",    1),
    ("sampler", "sampler_current", 4),
    ("deser",   "deser_current",   1),
    ("clk_div", "div_current",     1),
]
CURRENT_SCALE = {"mA": 1.0, "uA": 1e-3}


def value_at(rows, name, corner):
    for row in rows:
        if row["name"] == name:
            found = [entry for entry in row["entries"]
                     if entry["corner"] == corner and entry["temp"] is None and entry["sample"] is None]
            if len(found) != 1:
                raise DatasheetError(f"row {name}: {len(found)} values at {corner}")
            return found[0]["value"], row
    raise DatasheetError(f"no row {name}")


def bench_rate(config, name):
    match = re.search(r"--rate\s+(\S+)", config["benches"].get(name, {}).get("command", ""))
    return number(match.group(1), f"bench {name}") if match else LANE_RATE_BPS


def energy_section(rows, config, run):
    corner = config["corners"][0]
    vdd, rate = float(corner["vdd"]), bench_rate(config, "lane")
    scale = 1e-3 * vdd / rate * 1e12
    total_pj, total_row = value_at(rows, "energy_per_bit", corner["name"])
    log = run / "spec" / "lane" / corner["name"] / "command.log"
    lane = read_figures(log)
    if "model_dac_ma" not in lane:
        raise DatasheetError(f"{log}: no model_dac_ma")

    body, summed = [], 0.0
    for block, name, count in ENERGY_BLOCKS:
        value, row = value_at(rows, name, corner["name"])
        if row["unit"] not in CURRENT_SCALE:
            raise DatasheetError(f"row {name}: unit {row['unit']!r} is no current")
        current = value * CURRENT_SCALE[row["unit"]] * count
        summed += current * scale
        label = block if count == 1 else f"{block} x{count}"
        body.append([label, f"{current:.3f}", f"{current * scale:.2f}",
                     f"{name}, {row['bench']} bench, {row['source']}"])
    ring = lane["model_dac_ma"]
    summed += ring * scale
    body.append(["ring", f"{ring:.3f}", f"{ring * scale:.2f}",
                 "model_dac_ma of the lane, ring_dac output at the trained codes into the ring's "
                 "supply level, schematic ring_dac"])
    rest = total_pj - summed
    body.append(["clk_buf x8 and the rest", f"{rest / scale:.3f}", f"{rest:.2f}",
                 "the lane's total less the blocks above"])
    body.append(["lane total", f"{total_pj / scale:.3f}", f"{total_pj:.2f}",
                 f"energy_per_bit, lane bench, {total_row['source']}"])

    lines = paragraph(
        f"The lane bench measures the receiver's supply energy as a whole (energy_per_bit, "
        f"{figure(total_pj)} pJ/bit at {corner['name']} in the run of {config['name']} at revision "
        f"{total_row['revision']}, against the specification's {total_row['limit']} pJ/bit). It does not "
        f"split the supply by block, so the table takes each block's supply current from its own bench "
        f"at the same corner and run, scaled to {vdd:.2f} V and {rate / 1e9:g} Gb/s. The samplers' "
        f"current is that of one sampler toggling every cycle, times four. The clock buffers have no bench "
        f"of their own and are left in the remainder.")
    return lines + list_table(["Block", "Current (mA)", "Energy (pJ/bit)", "Figure"], body, [18, 12, 12, 58])


# ------------------------------------------------------------------------------
# Pictures
# ------------------------------------------------------------------------------
# A picture made from a sign-off run keeps that run in its own Source text
# (make eye-plot-ss, make bathtub-plot-ss, and for the routed logic png_source.py by hand after make
# flow-image). The others come from no run.
IMAGES = {
    "channel_loss.png": "Made by make channel-plot from the bench channel's own RLGC model, which no corner "
                        "or run changes.",
    "training_tt.png":  "Made by make model-plots from the model at its design-value parameters "
                        "(tests/cases/model_typical), not from a sign-off run.",
    "ring_layout.png":  "Made by make layout-image from the drawn layout of the ring (build/layout/ring.gds), "
                        "not from a simulation.",
    "logic_routed.png": None,
    "eye_ss.png":       None,
    "bathtub_ss.png":   None,
}


def image(name, caption, folder, missing_ok):
    path = folder / name
    note = IMAGES[name]
    if not path.exists():
        if name not in missing_ok:
            raise DatasheetError(f"{path}: no such picture")
    elif note is None:
        try:
            record = png_source.read_source(path)
        except png_source.PngError as error:
            raise DatasheetError(f"{path}: {error}") from None
        if record is None:
            raise DatasheetError(f"{path} holds no Source text, so its run is unknown")
        note = f"Made from the {record}."
    return [f".. figure:: img/{name}", "   :width: 80%", ""] + \
        ["   " + line if line else "" for line in paragraph(f"{caption} {note}")]


# ------------------------------------------------------------------------------
# Sections
# ------------------------------------------------------------------------------
DIAGRAM = r"""
 pad_p ─┬─ rx_term ─┬─ rx_amp ─ rx_buf ─┬─ sampler d0 at 0°   ─┐
 pad_n ─┘  (100 Ω)  │  (n+p pairs)      ├─ sampler e0 at 90°  ─┤
                    │                   ├─ sampler d1 at 180° ─┼─ deser ─ q[15:0] ─ rx_logic ─ data[15:0]
 iref ─ rx_bias ────┘                   └─ sampler e1 at 270° ─┘          (156.25 MHz)         (78.125 MHz)

 ring (4 stages, band[4:0], fine[6:0], pup, pdn, kp) ─ clk_buf x8 ─ 0°, 90°, 180° and 270° sampler clocks
 0° phase ─ clk_div ─ ck312, ck156, ck78 ─ deser, rx_logic
 refclk (78.125 MHz) ─ rx_logic ─ en, band, fine, pup, pdn, kp ─ ring
"""


def design_section():
    lines = paragraph(
        "HAKRO receives one 1.25 Gb/s NRZ lane on SKY130 at 1.8 V from -40 to 125 °C. A 100 Ω res_high_po "
        "resistor terminates the pads, and a complementary-pair amplifier coupled through kit capacitors "
        "drives an inverter buffer. Four StrongARM samplers clocked at half rate take the data at 0° and 180° "
        "and the edges at 90° and 270° of a four-stage differential ring at 625 MHz. Latch deserialisers "
        "gather the four sample streams 1:4 into 16 bits at 156.25 MHz, and a ripple divider gives 312.5, "
        "156.25 and 78.125 MHz.")
    lines += paragraph(
        "The logic counts ring cycles against the 78.125 MHz reference and searches the band and fine codes. "
        "A bang-bang phase detector then closes a second-order digital loop, whose proportional path switches "
        "a segment of the ring's DAC and whose integral path moves the fine code. The ring therefore tracks "
        "a far end up to 300 ppm away from the reference. The block diagram shows the data path and the "
        "clocks.")
    lines += ["::", ""] + ["   " + line if line else "" for line in DIAGRAM.strip("\n").splitlines()] + [""]
    return lines


def conditions_section(config, rows):
    lines = paragraph("The lane is specified over the conditions listed below.")
    rate = bench_rate(config, "lane")
    stretch = sorted({bench_rate(config, name) for name in config["benches"]} - {rate})
    body = [
        ["Supply vdd", "1.8 V ±5%"],
        ["Temperature", "-40 to 125 °C"],
        ["Data rate", f"{rate / 1e9:g} Gb/s NRZ" + "".join(f", stretch {value / 1e9:g} Gb/s" for value in stretch)],
        ["Reference clock refclk", f"{rate / 16 / 1e6:g} MHz from the bench"],
        ["Far-end rate offset", "up to ±300 ppm from the reference"],
        ["Reference current iref", "50 µA from the bench"],
        ["Far-end driver", "50 Ω per side to vdd_tx, 6 mA tail, 60 ps edges"],
    ]
    lines += list_table(["Condition", "Value"], body, [30, 70])

    lines += paragraph(
        "Every row is simulated at the process corners listed below. A row with temperature points is run "
        "at -40 and 125 °C at each corner in place of the corner's own temperature. The far-end driver's "
        "supply vdd_tx moves against the receiver's.")
    body = []
    for corner in config["corners"]:
        params = corner.get("params", {})
        body.append([corner["name"], corner["process"], f"{corner['vdd']:.2f}", f"{corner['temp']:g}",
                     corner.get("res", "typical"), corner.get("cap", "typical"),
                     f"{params['vdd_tx']:.2f}" if "vdd_tx" in params else "–"])
    return lines + list_table(["Corner", "Process", "vdd (V)", "Temperature (°C)", "Resistors",
                               "Capacitors", "vdd_tx (V)"], body, [10, 10, 12, 16, 16, 16, 20])


def sources_section(configs, revision):
    extracted = sorted({name for config in configs for name, cell in config["cells"].items() if "extracted" in cell})
    lines = paragraph(
        f"Every figure comes from one bench of a sign-off configuration in the run of revision {revision}. "
        f"A bench whose cell list holds {' or '.join(extracted)} simulates its extracted layout in place of "
        "its schematic, and the other cells are schematics carrying junction areas and estimated wire loads. "
        "The model bench measures the blocks at the corner and gives its figures from the real-number model "
        "built on those measurements. The table lists each bench with its source.")
    return lines + source_table(configs, revision)


def rows_section(rows, config, title_text):
    return paragraph(title_text) + rows_table(rows, config)


# figure of the model bench, log it is printed in, meaning
MODEL_ASSUMPTIONS = [
    ("ber_bits",         "command.log",                "bits of the model run behind the estimate"),
    ("rj_ui",            "model/model_error-rate.log", "random jitter that the estimate assumes (UI rms)"),
    ("ring_jitter_ps",   "command.log",                "ring period jitter from the DAC's current noise (ps rms)"),
    ("front_noise_mv",   "command.log",                "front-end noise at the sampler inputs, .noise (mV rms)"),
    ("sampler_noise_mv", "command.log",                "sampler input noise, estimate (mV rms)"),
]


def model_assumptions(run, corner):
    body = []
    for name, log, meaning in MODEL_ASSUMPTIONS:
        path = run / "spec" / "model" / corner / log
        found = read_figures(path)
        if name not in found:
            raise DatasheetError(f"{path}: no {name}")
        body.append([meaning, figure(found[name]), name])
    return (paragraph(f"The noise and jitter that the model assumes at {corner}, and the bits behind its "
                      f"estimate, are listed below from the same model bench.")
            + list_table(["Assumption", "Value", "Figure"], body, [60, 15, 25]))


def lane_figures(rows, corner, names):
    body = []
    for name in names:
        value, row = value_at(rows, name, corner)
        body.append([row["title"], figure(value), row["unit"] or "–", row["limit"], run_text(row), row["source"]])
    return list_table(["Figure", "Value", "Unit", "Limit", "Run", "Source"], body, [40, 10, 8, 14, 14, 14])


def write_sheet(runs, revision, output, pending_path, configs_given=None, missing_images=(),
                package_path=ROOT / "doc" / "package_sweep.rst"):
    configs, tables = [], []
    for index, run in enumerate(runs):
        run = pathlib.Path(run)
        given = configs_given[index] if configs_given else None
        config_path = pathlib.Path(given) if given else run.parent.parent.parent / "signoff" / f"{run.name}.toml"
        config = read_config(config_path)
        table = read_table(run / "spec" / "table.md")
        values = read_values(run / "spec" / "values.csv")
        configs.append(config)
        tables.append((run, table, values))
    pending = read_pending(pending_path)
    rows_by_config = [build_rows(config, table, values, revision, pending)
                      for config, (_, table, values) in zip(configs, tables)]
    for config, (run, _, _), rows in zip(configs, tables, rows_by_config):
        check_netlists(config, run, rows)
    receiver, receiver_rows = configs[0], rows_by_config[0]
    folder = pathlib.Path(output).parent / "img"

    # The configurations name the run, not the folder that held it
    sources = " and ".join(config["path"].relative_to(config["root"]).as_posix() for config in configs)
    lines = [f".. Generated by {SCRIPT} (make datasheet) from the sign-off runs of {sources} at revision "
             f"{revision}; edit the script, not this file.",
             ".. " + "=" * 78, ".. datasheet.rst  HAKRO receive lane datasheet", ".. " + "=" * 78, ""]
    title = "HAKRO Receive Lane Datasheet"
    lines += ["=" * len(title), title, "=" * len(title), ""]

    numbers = iter(range(1, 100))

    def section(title):
        return heading(f"{next(numbers)}. {title}")

    lines += section("Design") + design_section()
    lines += section("Ports") + ports_section(receiver["root"])
    lines += section("Operating Conditions") + conditions_section(receiver, receiver_rows)
    lines += section("Sources of the Figures") + sources_section(configs, revision)

    specification = [row for row in receiver_rows if row["specification"]]
    project = [row for row in receiver_rows if not row["specification"]]
    lines += section("Specification Rows")
    lines += rows_section(specification, receiver,
                          f"The rows of the specification, stretch rows included, are listed below with their "
                          f"figures at each corner from the run of {receiver['name']} at revision {revision}. "
                          f"A corner that a row is not held at reads 'not run'.")
    lines += sample_table(specification)
    lines += section("Project Rows")
    lines += rows_section(project, receiver,
                          f"The project's own rows of {receiver['name']} hold the blocks, the model and the logic "
                          f"to the budgets that the specification's rows rest on. They are listed below from "
                          f"the same run.")
    for config, rows in zip(configs[1:], rows_by_config[1:]):
        lines += section(f"Rows of {config['name']}")
        lines += rows_section(rows, config,
                              f"The configuration {config['name']} holds its own rows, which are listed below "
                              f"from its run at revision {revision}.")
    lines += section("Unmet Rows")
    lines += unmet_table([row for rows in rows_by_config for row in rows])

    lines += section("Channel")
    lines += paragraph("The bench channel is a coupled RLGC model with the victim pair between two aggressor "
                       "pairs, and it is the same at every corner. Its rows are listed below.")
    lines += lane_figures(receiver_rows, "tt", ["channel_loss_625", "channel_fext_625"])
    lines += image("channel_loss.png", "Victim insertion loss and far-end crosstalk of one aggressor pair "
                   "against frequency.", folder, missing_images)

    lines += section("Package Trace Length")
    lines += package_section(package_path)

    lines += section("Eye at the Slow Corner")
    lines += paragraph("The lane bench carries PRBS7 through the channel with both aggressors running their own "
                       "PRBS. Its figures at the slow corner (ss) are listed below. The eye is measured over the "
                       "compare window, which opens 8 bits after the lock indication, once the loop has balanced, "
                       "and holds 256 bits, so it proves no error rate.")
    lines += lane_figures(receiver_rows, "ss", ["eye_height", "eye_width", "pad_eye_height", "prbs7_errors",
                                                "prbs7_bits_compared", "model_eye_agreement"])
    lines += image("eye_ss.png", "Eye at the sampler inputs at the slow corner over the compare window.",
                   folder, missing_images)

    lines += section("Error Rate Estimate and Bathtub")
    lines += paragraph("A short transistor run proves no low error rate, so the error rate is estimated by the "
                       "model. The estimate combines the sampling phase and vertical margin recorded over a "
                       "long model run with Gaussian tails for the random jitter (0.008 UI rms) and the "
                       "noise that the model assumes, under 0.3 UIpp of 1 MHz sinusoidal jitter. The figures "
                       "at the slow corner (ss) are listed below.")
    lines += lane_figures(receiver_rows, "ss", ["error_rate_estimate", "model_wander", "model_wander_jitter",
                                                "lock_time"])
    lines += model_assumptions(pathlib.Path(runs[0]), "ss")
    lines += image("bathtub_ss.png", "Estimated error rate against a shift of the sampling instant at the "
                   "slow corner.", folder, missing_images)

    lines += section("Training")
    lines += paragraph("The logic trains the lane on the model and the transistor lane starts from the codes it "
                       "found. The trace shows the frequency count, band, fine code and sampling phase from "
                       "reset to tracking.")
    lines += image("training_tt.png", "Training trace of the model from band 0 at +300 ppm.", folder,
                   missing_images)

    lines += section("Energy by Block")
    lines += energy_section(receiver_rows, receiver, pathlib.Path(runs[0]))

    lines += section("Layout")
    lines += paragraph("The ring with its band capacitors, fine DAC and start device is drawn in Magic from the "
                       "kit's device generators, extracted as capacitance only and simulated in the lane in "
                       "place of its schematic. The logic is placed and routed by the kit's stock OpenROAD "
                       "flow.")
    lines += image("ring_layout.png", "The drawn ring turned a quarter left.", folder, missing_images)
    lines += image("logic_routed.png", "The logic placed and routed by the kit's stock OpenROAD flow.", folder,
                   missing_images)

    while lines and not lines[-1]:
        lines.pop()
    pathlib.Path(output).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", nargs="+", type=pathlib.Path,
                        help="sign-off run folders, the receiver's first (build/signoff/NAME)")
    parser.add_argument("--revision", required=True)
    parser.add_argument("--output", type=pathlib.Path, default=ROOT / "doc" / "datasheet.rst")
    parser.add_argument("--pending", type=pathlib.Path, default=ROOT / "signoff" / "pending")
    parser.add_argument("--config", action="append", type=pathlib.Path,
                        help="configuration of each run, in the same order (default: signoff/NAME.toml "
                             "beside the run's build folder)")
    parser.add_argument("--missing-image", action="append", default=[],
                        help="a picture that may be absent from doc/img")
    args = parser.parse_args(argv)
    if args.config and len(args.config) != len(args.runs):
        parser.error("give one --config for each run or none")
    try:
        write_sheet(args.runs, args.revision, args.output, args.pending, args.config, set(args.missing_image))
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
