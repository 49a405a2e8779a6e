#!/usr/bin/env python3
# ==============================================================================
# eye_plot.py  eye diagram of a lane run at the sampler inputs
# ==============================================================================
import argparse
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import lane  # noqa: E402
from hakro import bits, eye, prbs, raw  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=pathlib.Path, help="lane run folder holding lane.raw")
    parser.add_argument("png", type=pathlib.Path)
    parser.add_argument("--rate", type=float, default=1.25e9)
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--title", default="typical corner (tt, 1.80 V, 25 C), schematic")
    args = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    ui_s = 1.0 / args.rate
    time_s, wave = raw.read_raw(args.run / "lane.raw")
    diff = wave["v(xrx.smp_p)"] - wave["v(xrx.smp_n)"]
    # over the compare window, as the lane measures its eyes
    opened = bits.rising_crossings(time_s, wave["v(window)"], args.vdd / 2)
    if opened.size == 0:
        raise SystemExit("eye_plot: the run's compare window never opened")
    span = (opened[0], time_s[-1] - ui_s)
    sent = prbs.bits("prbs7", int((time_s[-1] - lane.DATA_S) / ui_s) + 2)
    opened = eye.measure_eye(time_s, diff, ui_s, span, sent, search_s=(lane.DATA_S, lane.DATA_S + 3e-9))

    # traces of two UI centred on each bit
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    local = np.linspace(-1.0, 1.0, 161)
    first = int(np.ceil((span[0] - opened.bit0_centre_s) / ui_s))
    last = int((span[1] - opened.bit0_centre_s) / ui_s) - 1
    for index in range(first, last):
        centre = opened.bit0_centre_s + index * ui_s
        axes.plot(local, 1e3 * np.interp(centre + local * ui_s, time_s, diff), color="tab:blue", lw=0.4, alpha=0.4)
    axes.set_xlabel("time from bit centre (UI)")
    axes.set_ylabel("sampler input, differential (mV)")
    axes.set_title(f"Eye at the sampler inputs, {args.title}\n"
                   f"{last - first} bits, height {opened.height_v * 1e3:.0f} mV, width {opened.width_ui:.2f} UI",
                   fontsize=9)
    axes.grid(True, lw=0.3)
    figure.tight_layout()
    figure.savefig(args.png)


if __name__ == "__main__":
    main()
