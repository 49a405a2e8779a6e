#!/usr/bin/env python3
# ==============================================================================
# channel_bench.py  channel loss, crosstalk and transient cost
# ==============================================================================
import argparse
import os
import pathlib
import resource
import sys
import tempfile

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from hakro import prbs, pwl, sparam  # noqa: E402

F_NYQUIST = 625e6
BIT_S = 800e-12
START_S = 2e-9


def emit(name, value):
    print(f"{name} = {value:.6g}", flush=True)


# ------------------------------------------------------------------------------
# Loss and crosstalk at 625 MHz
# ------------------------------------------------------------------------------
def figures(vectors):
    """Victim loss (positive dB) and worst aggressor FEXT (dB) from a one-point AC table."""
    missing = [name for name in ("frequency", "s21", "fext1", "fext2") if name not in vectors]
    if missing:
        raise ValueError(f"AC table lacks {', '.join(missing)}")
    frequency = np.atleast_1d(vectors["frequency"]).real
    if frequency.size != 1 or abs(frequency[0] - F_NYQUIST) > 1.0:
        raise ValueError(f"expected one point at {F_NYQUIST:g} Hz, got {frequency}")
    loss = float(sparam.loss_db(vectors["s21"][0]))
    fext = sparam.worst_crosstalk_db([20 * np.log10(abs(vectors[name][0])) for name in ("fext1", "fext2")])
    return loss, fext


def measure(folder):
    table = folder / "channel_ac.txt"
    sparam.run_ngspice(sparam.ac_deck(table, 1, F_NYQUIST), folder, "channel_ac.sp")
    return figures(sparam.read_table(table))


# ------------------------------------------------------------------------------
# Transient cost with three bench drivers
# ------------------------------------------------------------------------------
def cost_deck(stop_s, vdd_tx):
    count = int(np.ceil((stop_s - START_S) / BIT_S))
    patterns = [prbs.bits("prbs7", count)] + prbs.aggressor_bits(count)
    lines = ["* channel transient cost",
             f".include {sparam.CHANNEL}",
             f".include {ROOT / 'benches' / 'lib' / 'driver.sp'}",
             f"vtx vdd_tx 0 {vdd_tx:g}"]
    for name, pattern in zip(("v", "a1", "a2"), patterns):
        points = pwl.nrz_points(pattern, BIT_S, start_s=START_S)
        lines.append(pwl.pwl_line(f"vctrl_{name}", f"ctrl_{name}", "0", points))
        lines.append(f"xdrv_{name} {name}_p {name}_n ctrl_{name} vdd_tx txdrv")

    # floating 100 ohm at the far die, as in the lane
    for name in ("v", "a1", "a2"):
        lines.append(f"rterm_{name} far_{name}_p far_{name}_n 100")
    lines.append("xch a1_p a1_n v_p v_n a2_p a2_n far_a1_p far_a1_n far_v_p far_v_n far_a2_p far_a2_n channel")
    lines += [".control", "set num_threads=1",
              f"tran 5p {stop_s:g}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def cost(folder, stop_s, vdd_tx):
    """CPU seconds that ngspice spends on the transient."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    sparam.run_ngspice(cost_deck(stop_s, vdd_tx), folder, "channel_cost.sp")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


# ------------------------------------------------------------------------------
# Loss and crosstalk plot
# ------------------------------------------------------------------------------
def plot(folder, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    table = folder / "channel_sweep.txt"
    sparam.run_ngspice(sparam.ac_deck(table, 401, 5e9), folder, "channel_sweep.sp")
    vectors = sparam.read_table(table)
    freq_ghz = vectors["frequency"].real[1:] / 1e9

    figure, axes = pyplot.subplots(figsize=(6.4, 4.0))
    axes.plot(freq_ghz, -sparam.loss_db(vectors["s21"][1:]), label="victim S21 (dd)")
    axes.plot(freq_ghz, 20 * np.log10(np.abs(vectors["fext1"][1:])), label="FEXT, one aggressor pair")
    axes.axvline(F_NYQUIST / 1e9, color="grey", linestyle=":", linewidth=1)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("magnitude (dB)")
    axes.set_xlim(0, 5)
    axes.set_ylim(-50, 0)
    axes.grid(True, linewidth=0.5)
    axes.legend(loc="upper right")
    figure.tight_layout()
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=120)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--cost-ns", type=float, default=0.0,
                        help="also run this long a transient with three drivers and print its CPU time")
    parser.add_argument("--plot", metavar="PNG", help="write the loss and crosstalk plot here")
    args = parser.parse_args()

    work = os.environ.get("SIGNOFF_DIR")
    with tempfile.TemporaryDirectory() as spare:
        folder = pathlib.Path(work or spare)
        loss, fext = measure(folder)
        emit("loss_db_625", loss)
        emit("fext_db_625", fext)
        if args.plot:
            plot(folder, args.plot)
        if args.cost_ns > 0:
            emit("cpu_s", cost(folder, args.cost_ns * 1e-9, float(os.environ.get("SIGNOFF_VDD_TX", "1.8"))))
    return 0


if __name__ == "__main__":
    sys.exit(main())
