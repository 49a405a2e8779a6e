#!/usr/bin/env python3
# ==============================================================================
# merge_devices.py  parallel fingers of an extracted netlist as one device
# ==============================================================================
import sys
from collections import OrderedDict
from pathlib import Path

MOS_PINS = 4
CAP_PINS = 2


class MergeError(Exception):
    pass


def parse_value(text):
    suffixes = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    text = text.lower()
    if text[-1] in suffixes:
        return float(text[:-1]) * suffixes[text[-1]]
    return float(text)


def split_device(line):
    fields = line.split()
    nets = [field for field in fields[1:] if "=" not in field]
    params = OrderedDict(field.split("=", 1) for field in fields[1:] if "=" in field)
    if len(nets) < 2:
        raise MergeError(f"unparsed device line: {line}")
    return fields[0], nets[:-1], nets[-1], params


# ------------------------------------------------------------------------------
# Merge
# ------------------------------------------------------------------------------
def merge(lines):
    """Lines of one flat subcircuit, with parallel devices and capacitors joined."""
    head, tail = [], []
    groups = OrderedDict()
    caps = OrderedDict()
    inside = False
    for line in lines:
        text = line.strip()
        lower = text.lower()
        if not text or text.startswith("*"):
            (tail if inside else head).append(text)
        elif lower.startswith(".subckt"):
            if inside:
                raise MergeError("a second .subckt inside the first")
            head.append(text)
            inside = True
        elif lower.startswith(".ends"):
            if not inside:
                raise MergeError(".ends without .subckt")
            tail.append(text)
            inside = False
        elif lower.startswith("+"):
            raise MergeError(f"continuation lines are not read: {text}")
        elif lower.startswith("c") and inside:
            fields = text.split()
            if len(fields) != 4:
                raise MergeError(f"unparsed capacitor line: {text}")
            key = tuple(sorted(fields[1:3]))
            caps[key] = caps.get(key, 0.0) + parse_value(fields[3])
        elif lower.startswith("x") and inside:
            name, nets, model, params = split_device(text)
            if len(nets) == MOS_PINS and "w" in params and "l" in params and "ad" in params:
                drain, gate, source, body = nets
                ends = tuple(sorted((drain, source)))
                key = ("mos", model, ends, gate, body, params["w"], params["l"])
                finger = {drain: (params["ad"], params["pd"]), source: (params["as"], params["ps"])}
                if drain == source:
                    key = key + (name,)
                    finger = {drain: (params["ad"], params["pd"])}
            elif len(nets) == CAP_PINS and "w" in params and "l" in params:
                key = ("cap", model, tuple(nets), params["w"], params["l"])
                finger = None
            else:
                raise MergeError(f"unknown device: {text}")
            groups.setdefault(key, []).append((name, params, finger))
        else:
            raise MergeError(f"unparsed line: {text}")
    if inside:
        raise MergeError("no .ends")
    if not groups:
        raise MergeError("no devices")

    body_lines = []
    for key, members in groups.items():
        name, params, _ = members[0]
        count = sum(int(member.get("m", "1")) for _, member, _ in members)
        if key[0] == "cap":
            _, model, nets, w, l = key
            body_lines.append(f"{name} {' '.join(nets)} {model} w={w} l={l} m={count}")
            continue
        _, model, (first, second), gate, body, w, l = key[:7]
        area = {first: [0.0, 0.0], second: [0.0, 0.0]}
        for _, member, finger in members:
            scale = int(member.get("m", "1"))
            for net, (a, p) in finger.items():
                area[net][0] += parse_value(a) * scale
                area[net][1] += parse_value(p) * scale
        ad, pd = (value / count for value in area[first])
        as_, ps = (value / count for value in area[second])
        body_lines.append(f"{name} {first} {gate} {second} {body} {model} "
                          f"ad={ad:.6g} pd={pd:.6g} as={as_:.6g} ps={ps:.6g} w={w} l={l} m={count}")
    for index, ((a, b), value) in enumerate(caps.items()):
        body_lines.append(f"C{index} {a} {b} {value:.6g}")

    return head + body_lines + tail


def main():
    if len(sys.argv) != 3:
        print("usage: merge_devices.py EXTRACTED MERGED", file=sys.stderr)
        return 2
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    try:
        lines = merge(source.read_text().splitlines())
    except (OSError, MergeError, ValueError, KeyError) as error:
        print(f"merge_devices: {error}", file=sys.stderr)
        return 1
    target.write_text(f"* made by layout/merge_devices.py from {source.name}\n" + "\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
