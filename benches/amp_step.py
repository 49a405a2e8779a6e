#!/usr/bin/env python3
# ==============================================================================
# amp_step.py  coupling baseline, transistors against the model
# ==============================================================================
import argparse
import math
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from hakro import blocks, model_params, prbs, pwl, raw  # noqa: E402

RATE          = 1.25e9
DATA_S        = 2e-9       # far end leaves its balanced start
STEP_BITS     = 400        # ones after the balanced start
RUN_BITS      = 31         # PRBS7 bits after the step
SOURCE_V      = 0.15       # each data source, for 150 mV at the pads
MID_HZ        = 20e6       # gate gain, far above the coupling corner
GATES         = {"n": ("v(xamp.gnp)", "v(xamp.gnn)"), "p": ("v(xamp.gpp)", "v(xamp.gpn)")}


def emit(name, value):
    print(f"{name} = {value:.6g}", flush=True)


# ------------------------------------------------------------------------------
# Pattern and deck
# ------------------------------------------------------------------------------
def pattern():
    """Levels of +1 and -1: the step, then the first bits of the lane's PRBS7."""
    run = [2 * int(bit) - 1 for bit in prbs.bits("prbs7", RUN_BITS)]
    return [1] * STEP_BITS + run


def deck_text(corner, levels, ui_s, wire):
    points = pwl.level_points(levels, ui_s, start_s=DATA_S)
    stop_s = DATA_S + (len(levels) + 1) * ui_s
    text = (ROOT / "benches" / "amp_step.sp").read_text()
    tokens = {"HEADER": corner.header, "NETLIST": corner.netlist, "WIRE": wire,
              "DATA_P": pwl.pwl_line("vdatap", "dat_p", "0", points, SOURCE_V),
              "DATA_N": pwl.pwl_line("vdatan", "dat_n", "0", points, -SOURCE_V),
              "MID_HZ": f"{MID_HZ:g}", "STOP_S": f"{stop_s:.6g}"}
    for name, value in tokens.items():
        if f"@{name}@" not in text:
            raise SystemExit(f"amp_step: the deck holds no @{name}@")
        text = text.replace(f"@{name}@", str(value))
    return text


# ------------------------------------------------------------------------------
# Baseline
# ------------------------------------------------------------------------------
def bit_centres(count, ui_s, start_s=DATA_S):
    return start_s + (np.arange(count) + 0.5) * ui_s


def measured_baseline(pad_v, gate_v, gate_gain):
    """Pad-referred baseline at the gates: what the coupling took out of the pad level."""
    if not gate_gain > 0:
        raise ValueError(f"gate gain {gate_gain} is not above zero")
    return np.asarray(pad_v, dtype=float) - np.asarray(gate_v, dtype=float) / gate_gain


def model_baseline(levels_v, zero_hz, ui_s):
    """The model's coupling wander, w[n] = h w[n-1] + (1 - h) level[n], from a balanced start."""
    if not (zero_hz > 0 and ui_s > 0):
        raise ValueError("the zero and the unit interval must be above zero")
    hold = math.exp(-ui_s * 2 * math.pi * zero_hz)
    wander = np.empty(len(levels_v))
    value = 0.0
    for index, level in enumerate(levels_v):
        value = hold * value + (1 - hold) * float(level)
        wander[index] = value
    return wander


def compare(measured, model):
    """Largest difference, and that difference against the largest measured shift in %."""
    measured = np.asarray(measured, dtype=float)
    model = np.asarray(model, dtype=float)
    if measured.shape != model.shape or measured.size == 0:
        raise ValueError("baselines must be equal and not empty")
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(model))):
        raise ValueError("a baseline holds NaN or infinity")
    peak = float(np.max(np.abs(measured)))
    if not peak > 0:
        raise ValueError("the measured baseline never moves, so no error can be taken")
    error = float(np.max(np.abs(measured - model)))
    return error, error / peak * 100


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def model_zero(corner, folder, params):
    """The model's coupling zero: from a parameter folder, or measured as the model bench measures it."""
    if params is not None:
        try:
            found = model_params.read(params)
        except model_params.ParamsError as error:
            raise SystemExit(f"amp_step: {error}") from None
        if not math.isclose(found["ui_s"], 1 / RATE, rel_tol=1e-9):
            raise SystemExit(f"amp_step: {params} is for a unit interval of {found['ui_s']:g} s")
        return found["amp_zero_hz"]
    try:
        return blocks.measure_front(corner, folder / "front", RATE)["amp_zero_hz"]
    except blocks.BlockError as error:
        raise SystemExit(f"amp_step: front response: {error}") from None


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--params", type=pathlib.Path, help="model parameter folder of this corner")
    args = parser.parse_args()
    try:
        corner = blocks.corner_from()
    except blocks.BlockError as error:
        raise SystemExit(f"amp_step: {error}") from None
    folder = corner.folder
    ui_s = 1 / RATE

    zero_hz = model_zero(corner, folder, args.params)
    emit("amp_zero_khz", zero_hz * 1e-3)

    # transistor run
    levels = pattern()
    wire = "\n".join(f"cw_{node} {node} 0 {blocks.wire_load(node)}" for node in ("amp_p", "amp_n", "smp_p", "smp_n"))
    try:
        log = blocks.run_deck(deck_text(corner, levels, ui_s, wire), folder, "amp_step")
        gains = blocks.figures(log, ["gate_gain_n", "gate_gain_p"])
    except blocks.BlockError as error:
        raise SystemExit(f"amp_step: {error}") from None
    time_s, wave = raw.read_raw(folder / "amp_step.raw", ["v(pad_p)", "v(pad_n)", *sum(GATES.values(), ())])

    # baselines at each bit centre
    centres = bit_centres(len(levels), ui_s)
    pad = np.interp(centres, time_s, wave["v(pad_p)"] - wave["v(pad_n)"])
    model = model_baseline(pad, zero_hz, ui_s)
    worst = None
    for side, (positive, negative) in GATES.items():
        gate = np.interp(centres, time_s, wave[positive] - wave[negative])
        gain = gains[f"gate_gain_{side}"]
        emit(f"gate_gain_{side}", gain)
        measured = measured_baseline(pad, gate, gain)
        error_v, error_pct = compare(measured, model)
        if worst is None or error_pct > worst[2]:
            worst = (measured, error_v, error_pct)

    measured, error_v, error_pct = worst
    emit("baseline_step_mv", measured[STEP_BITS - 1] * 1e3)
    emit("model_baseline_step_mv", model[STEP_BITS - 1] * 1e3)
    emit("baseline_run_mv", measured[-1] * 1e3)
    emit("model_baseline_run_mv", model[-1] * 1e3)
    emit("baseline_error_mv", error_v * 1e3)
    emit("baseline_error_pct", error_pct)
    return 0


if __name__ == "__main__":
    sys.exit(main())
