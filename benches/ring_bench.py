#!/usr/bin/env python3
# ==============================================================================
# ring_bench.py  ring cover, start, quadrature and step figures
# ==============================================================================
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from hakro import ring_table  # noqa: E402
from hakro.ring_table import RingTableError  # noqa: E402

START_LIMIT_NS = 10.0

# enable edges of the two supplies in ring_start.sp, four rings each
START_ENABLE_NS = (2.0, 4.0)
START_RINGS = ("band 0 fine 0", "band 0 fine 127", "band 31 fine 0", "band 31 fine 127")
STAGES = 4

QUAD_BANDS = (0, 15, 31)
QUAD_FROM_NS = 12.0


def environment(*names):
    try:
        return [os.environ[name] for name in names]
    except KeyError as missing:
        raise RingTableError(f"{missing} is not set") from None


# ------------------------------------------------------------------------------
# Band cover and fine step
# ------------------------------------------------------------------------------
def cover():
    header, netlist, folder = environment("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    percent, step, table, steps = ring_table.cover_and_step(header, netlist, Path(folder) / "ring_table")
    for (band, fine), hz in sorted(table.items()):
        print(f"# band {band:2d} fine {fine:3d}  {hz / 1e6:9.3f} MHz")
    for (band, fine), hz in sorted(steps.items()):
        print(f"# step run  band {band:2d} fine {fine:3d}  {hz / 1e6:9.3f} MHz")
    print(f"cover_pct = {percent:.2f}")
    print(f"fine_step_mhz = {step:.4f}")


# ------------------------------------------------------------------------------
# Start-up
# ------------------------------------------------------------------------------
def start():
    (folder,) = environment("SIGNOFF_DIR")
    data = ring_table.read_columns(Path(folder) / "ring_start.txt", 1 + 2 * len(START_RINGS) * STAGES)
    time = data[:, 0]
    worst = 0.0
    column = 1
    for supply, enable in zip(("operating point", "supply ramp"), START_ENABLE_NS):
        for ring in START_RINGS:
            for stage in range(1, STAGES + 1):
                delay = ring_table.start_time(time, data[:, column], enable * 1e-9) * 1e9
                print(f"# {supply:15s} {ring:17s} stage {stage}  {delay:6.3f} ns")
                worst = max(worst, delay)
                column += 1
    print(f"ring_start_ns = {worst:.3f}")
    print(f"ring_start_ok = {int(worst <= START_LIMIT_NS)}")


# ------------------------------------------------------------------------------
# Quadrature
# ------------------------------------------------------------------------------
def quad():
    (folder,) = environment("SIGNOFF_DIR")
    vdd = float(environment("SIGNOFF_VDD")[0])
    data = ring_table.read_columns(Path(folder) / "ring_quad.txt", 1 + 4 * len(QUAD_BANDS))
    keep = data[:, 0] >= QUAD_FROM_NS * 1e-9
    time = data[keep, 0]
    worst = 0.0
    for index, band in enumerate(QUAD_BANDS):
        edges = [ring_table.rising_crossings(time, data[keep, 1 + 4 * index + phase], vdd / 2)
                 for phase in range(4)]
        errors = ring_table.quarter_errors(edges) * 1e12
        period = np.mean(np.diff(edges[0])) * 1e12
        print(f"# band {band:2d}  period {period:7.1f} ps  quarter errors "
              + " ".join(f"{error:+6.2f}" for error in errors) + " ps at 1.6 ns")
        worst = max(worst, float(np.max(np.abs(errors))))
    print(f"quad_error_ps = {worst:.2f}")


# ------------------------------------------------------------------------------
# Proportional step
# ------------------------------------------------------------------------------
def prop():
    (folder,) = environment("SIGNOFF_DIR")
    time, difference = ring_table.read_wave(Path(folder) / "ring_prop.txt")
    crossings = ring_table.rising_crossings(time, difference)
    up, up_ns = ring_table.step_settling(crossings, 30e-9, (20e-9, 30e-9), (45e-9, 60e-9))
    down, down_ns = ring_table.step_settling(crossings, 60e-9, (45e-9, 60e-9), (75e-9, 90e-9))
    start = np.mean(1.0 / np.diff(crossings[(crossings > 20e-9) & (crossings <= 30e-9)]))
    print(f"# pup step {up / 1e6:+.3f} MHz settles in {up_ns * 1e9:.2f} ns")
    print(f"# release {down / 1e6:+.3f} MHz settles in {down_ns * 1e9:.2f} ns")
    print(f"prop_step_ppm = {1e6 * up / start:.0f}")
    print(f"prop_settle_ns = {max(up_ns, down_ns) * 1e9:.2f}")


def main():
    modes = {"cover": cover, "start": start, "quad": quad, "prop": prop}
    mode = sys.argv[1] if len(sys.argv) > 1 else "cover"
    if mode not in modes:
        print(f"ring_bench: unknown mode {mode}", file=sys.stderr)
        return 2
    try:
        modes[mode]()
    except RingTableError as error:
        print(f"ring_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
