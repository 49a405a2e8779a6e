#!/usr/bin/env python3
# ==============================================================================
# ring_bench.py  ring cover, start, quadrature and step figures
# ==============================================================================
import os
import subprocess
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

# Every code input high except pup (all band switches on, fine 127, pdn with
# kp = 3), from kit inverters on vdd_logic, which steps from vdd to 0.95 and
# 1.05 vdd, each held for a settle and a window. The first window opens as
# late after enable as the ring table's first window: on the drawn ring a
# window 11 ns after enable still caught the start-up drift, and the ring
# read 119.8 ppm at ss and 125 C. Each supply step then has 12 ns, as a
# one-unit fine change has.
LOGIC_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
LOGIC_CODE = (31, 127)
LOGIC_SCALES = (1.00, 0.95, 1.05)
LOGIC_WINDOWS_NS = ((31.0, 39.0), (52.0, 60.0), (73.0, 81.0))
LOGIC_SETTLE_NS = 12.0
LOGIC_RAMP_NS = 1.0
LOGIC_STEP_PS = 10


def environment(*names):
    try:
        return [os.environ[name] for name in names]
    except KeyError as missing:
        raise RingTableError(f"{missing} is not set") from None


# ------------------------------------------------------------------------------
# Band cover, span and steps
# ------------------------------------------------------------------------------
def wave_points(name, time):
    """Print a deck's time points from its wave file's time column.

    ngspice writes one row for every time point it accepts, as no deck here
    sets interpolation, so the rows count the points."""
    time = np.asarray(time, dtype=float)
    if time.size < 2 or not np.all(np.isfinite(time)) or np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise RingTableError(f"the {name} wave's time column is too short, not finite or not rising")
    print(f"{name}_points = {time.size}")


def points(name, cost):
    print(f"{name}_points = {cost.points}")
    print(f"{name}_iterations = {cost.iterations}")
    print(f"{name}_cpu_s = {cost.cpu_s:.1f}")


def cover():
    header, netlist, folder, vdd = environment("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    sweep = ring_table.band_sweep(header, netlist, Path(folder) / "ring_sweep", float(vdd))
    ranges = ring_table.sweep_ranges(sweep)

    # every figure below rests on these measured codes
    for (band, fine), hz in sorted(sweep.locator.items()):
        print(f"# band {band:2d} fine {fine:3d}  {hz / 1e6:9.3f} MHz  measured, locator")
    for band, (low, high) in sorted(ranges.items()):
        print(f"# band {band:2d}  {low / 1e6:9.3f} to {high / 1e6:9.3f} MHz  measured")
    for (band, fine), hz in sorted(sweep.pairs.items()):
        print(f"# band {band:2d} fine {fine:3d}  {hz / 1e6:9.3f} MHz  measured, paced window")
    print(f"# band ends scaled by {sweep.scale:.6f} from the paced windows of band {sweep.fastest}")

    reaching = ring_table.reaching_bands(ranges)
    if not reaching:
        raise RingTableError("no band reaches 590 to 660 MHz")
    step, span, ratio = ring_table.band_step(ring_table.sweep_table(sweep), reaching)
    # The steps are read in the fastest band that the first run placed in the
    # interval. The step follows the frequency at a fine code, so where the
    # sweep finds a faster band that reaches, the largest step is scaled up by
    # the ratio of their fine-127 ends. The relative step falls slightly with
    # frequency, so the scaled figure errs high.
    fine_step = ring_table.largest_step(sweep.pairs, [sweep.fastest])
    fastest = max(reaching, key=lambda band: ranges[band][1])
    if ranges[fastest][1] > ranges[sweep.fastest][1]:
        ratio_up = ranges[fastest][1] / ranges[sweep.fastest][1]
        fine_step *= ratio_up
        print(f"# fine steps read in band {sweep.fastest}, scaled by {ratio_up:.5f} to band {fastest}, "
              f"the fastest that reaches as measured")
    print(f"# bands reaching 590 to 660 MHz: {', '.join(str(band) for band in reaching)}")
    print(f"cover_pct = {ring_table.cover_pct(ranges):.2f}")
    print(f"fine_step_mhz = {fine_step / 1e6:.4f}")
    print(f"band_low_mhz = {sweep.locator[(ring_table.BAND_MAX, 0)] / 1e6:.2f}")
    print(f"band_high_mhz = {sweep.locator[(0, ring_table.FINE_MAX)] / 1e6:.2f}")
    print(f"band_step_mhz = {step / 1e6:.3f}")
    print(f"fine_range_mhz = {span / 1e6:.3f}")
    print(f"band_step_ratio = {ratio:.4f}")
    points("ring", sweep.cost)


# ------------------------------------------------------------------------------
# Law against measured codes
# ------------------------------------------------------------------------------
LAW_TARGET_HZ = 625e6
LAW_BANDS = (0, 15, 16, ring_table.BAND_MAX)
NEAR_CODES = 3


def law(every_band):
    """The model's table against codes measured in paced windows, in fine steps."""
    header, netlist, folder, vdd = environment("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    folder, vdd = Path(folder), float(vdd)
    result = ring_table.model_table(header, netlist, folder / "law", vdd, LAW_TARGET_HZ)
    table = result.table
    for line in result.lines():
        print(line)

    bands = range(ring_table.BAND_MAX + 1) if every_band else LAW_BANDS
    ends = [(band, fine) for band in bands for fine in (0, ring_table.FINE_MAX)]
    anchor_band, anchor_fine = result.anchor
    near = [(anchor_band, fine) for fine in range(anchor_fine - NEAR_CODES, anchor_fine + NEAR_CODES + 1)
            if 0 <= fine <= ring_table.FINE_MAX and (anchor_band, fine) != result.anchor]
    holding = [band for band in range(ring_table.BAND_MAX + 1)
               if table[band, 0] <= LAW_TARGET_HZ <= table[band, ring_table.FINE_MAX] and band != anchor_band]
    others = [(band, int(np.argmin(abs(table[band] - LAW_TARGET_HZ)))) for band in holding]
    codes = list(dict.fromkeys(ends + near + others))
    found, cost = ring_table.measure(codes, header, netlist, folder / "reference", vdd, jobs=2)

    errors = ring_table.table_errors(table, dict(zip(codes, found)))
    for (band, fine), hz in zip(codes, found):
        print(f"# band {band:2d} fine {fine:3d}  measured {hz / 1e6:9.3f}  law {table[band, fine] / 1e6:9.3f} MHz  "
              f"{errors[(band, fine)]:+.3f} steps")

    def worst(group):
        return max(abs(errors[code]) for code in group)

    print(f"law_worst_steps = {worst(codes):.3f}")
    print(f"law_ends_steps = {worst(ends):.3f}")
    print(f"law_near_steps = {worst(near):.3f}")
    if others:
        print(f"law_other_bands_steps = {worst(others):.3f}")
    print(f"law_unit_ff_per_um2 = {result.law.unit * 1e15:.3f}")
    points("table", result.cost)
    points("reference", cost)


# ------------------------------------------------------------------------------
# Start-up
# ------------------------------------------------------------------------------
def start():
    (folder,) = environment("SIGNOFF_DIR")
    data = ring_table.read_columns(Path(folder) / "ring_start.txt", 1 + 2 * len(START_RINGS) * STAGES)
    time = data[:, 0]
    wave_points("start", time)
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
    wave_points("quad", data[:, 0])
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
    wave_points("prop", time)
    crossings = ring_table.rising_crossings(time, difference)
    up, up_ns = ring_table.step_settling(crossings, 30e-9, (20e-9, 30e-9), (45e-9, 60e-9))
    down, down_ns = ring_table.step_settling(crossings, 60e-9, (45e-9, 60e-9), (75e-9, 90e-9))
    start = np.mean(1.0 / np.diff(crossings[(crossings > 20e-9) & (crossings <= 30e-9)]))
    print(f"# pup step {up / 1e6:+.3f} MHz settles in {up_ns * 1e9:.2f} ns")
    print(f"# release {down / 1e6:+.3f} MHz settles in {down_ns * 1e9:.2f} ns")
    print(f"prop_step_ppm = {1e6 * up / start:.0f}")
    print(f"prop_settle_ns = {max(up_ns, down_ns) * 1e9:.2f}")


# ------------------------------------------------------------------------------
# Logic supply
# ------------------------------------------------------------------------------
def logic_deck(header, netlist, wave_path, vdd):
    """Ring whose codes come from kit inverters on vdd_logic, stepped to 0.95 and 1.05 vdd."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / LOGIC_CELLS
    band, fine = LOGIC_CODE
    bits = {f"band{bit}": (band >> bit) & 1 for bit in range(ring_table.BAND_BITS)}
    bits.update({f"fine{bit}": (fine >> bit) & 1 for bit in range(ring_table.FINE_BITS)})
    bits.update({"pup": 0, "pdn": 1, "kp1": 1, "kp0": 1})
    points = [(0.0, 1.0)]
    for (start, _), scale in zip(LOGIC_WINDOWS_NS[1:], LOGIC_SCALES[1:]):
        edge = start - LOGIC_SETTLE_NS
        points += [(edge, points[-1][1]), (edge + LOGIC_RAMP_NS, scale)]
    supply = " ".join(f"{t * 1e-9:.6g} {scale * vdd:.6g}" for t, scale in points)
    stop = LOGIC_WINDOWS_NS[-1][1] + 0.5
    lines = [
        "* ring frequency against the logic supply",
        f".include {header}",
        f".include {netlist}",
        f".include {ring_table.load_path()}",
        f".include {kit}",
        "",
        f"vsup vdd 0 {vdd}",
        f"vlogic vdd_logic 0 pwl({supply})",
        f"vbref bref 0 {vdd}",
        "iref bref iref 50u",
        "xbias iref nbias pbias vgn vgp vdd 0 rx_bias",
        f"ven en_src 0 pwl(0 {vdd} {ring_table.ENABLE_NS}n {vdd} {ring_table.ENABLE_NS + ring_table.EDGE_NS}n 0)",
        "xen en_src 0 0 vdd_logic vdd_logic en sky130_fd_sc_hd__inv_1",
    ]
    for pin, level in bits.items():
        source = "0" if level else "vdd_logic"
        lines.append(f"xcode_{pin} {source} 0 0 vdd_logic vdd_logic {pin} sky130_fd_sc_hd__inv_1")
    nodes = " ".join(f"p{phase}" for phase in ring_table.PHASES)
    lines.append("xring en band4 band3 band2 band1 band0 fine6 fine5 fine4 fine3 fine2 fine1 fine0"
                 f" pup pdn kp1 kp0 nbias {nodes} vdd 0 ring")
    for phase in ring_table.PHASES:
        lines.append(f"xbuf{phase} p{phase} ck{phase} vdd 0 clk_buf")
        lines.append(f"xload{phase} ck{phase} vdd 0 clk_load")
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "save v(p0) v(p180)",
        f"tran 5p {stop:.6g}n 0 {LOGIC_STEP_PS}p",
        "let diff = v(p0) - v(p180)",
        "set wr_singlescale",
        f"wrdata {wave_path} diff",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def logic():
    header, netlist, folder, vdd = environment("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    vdd = float(vdd)
    folder = Path(folder)
    deck = folder / "ring_logic.sp"
    wave = folder / "ring_logic.txt"
    log = folder / "ring_logic.log"
    if wave.exists():
        wave.unlink()
    deck.write_text(logic_deck(header, netlist, wave, vdd))
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", str(deck)], stdout=out, stderr=subprocess.STDOUT)
    ring_table.check_run(done.returncode, log)

    time, difference = ring_table.read_wave(wave)
    wave_points("logic", time)
    opens = [start * 1e-9 for start, _ in LOGIC_WINDOWS_NS]
    spans = [(stop - start) * 1e-9 for start, stop in LOGIC_WINDOWS_NS]
    found = [ring_table.window_frequencies(time, difference, [low], span)[0] for low, span in zip(opens, spans)]
    for scale, hz in zip(LOGIC_SCALES, found):
        print(f"# vdd_logic {scale:.2f} vdd  {hz / 1e6:10.4f} MHz")
    print(f"logic_supply_ppm = {ring_table.largest_change_ppm(found[0], found[1:]):.1f}")


def main():
    modes = {"cover": cover, "start": start, "quad": quad, "prop": prop, "logic": logic,
             "law": lambda: law(False), "law-full": lambda: law(True)}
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
