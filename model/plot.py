#!/usr/bin/env python3
# ==============================================================================
# plot.py  training trace and bathtub plots of the lane model
# ==============================================================================
import argparse
import pathlib
import sys

import numpy as np


def table(path, columns):
    values = np.loadtxt(path, comments="#", ndmin=2)
    if values.shape[0] < 2 or values.shape[1] != columns:
        raise SystemExit(f"plot: {path} needs {columns} columns and two rows or more")
    return values


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot as module
    return module


# ------------------------------------------------------------------------------
# Training trace
# ------------------------------------------------------------------------------
def training(source, target, final_log2=10):
    trace = table(source, 8)
    time_us, count, count_log2, band, fine, phase, lock = trace[:, :7].T
    seen = count_log2 > 0
    scaled = np.where(seen, count * 2.0 ** (final_log2 - count_log2), np.nan)

    plt = pyplot()
    figure, axes = plt.subplots(4, 1, figsize=(6.4, 6.0), sharex=True)
    axes[0].step(time_us, scaled, where="post", linewidth=1)
    axes[0].axhline(4 << final_log2, color="grey", linestyle=":", linewidth=1)
    axes[0].set_ylabel(f"count\n(2^{final_log2} window)")
    axes[1].step(time_us, band, where="post", linewidth=1)
    axes[1].set_ylabel("band")
    axes[2].step(time_us, fine, where="post", linewidth=1)
    axes[2].set_ylabel("fine")
    tracking = lock > 0
    axes[3].plot(time_us, phase, ".", markersize=1)
    axes[3].plot(time_us[tracking], phase[tracking], ".", markersize=1, color="tab:green")
    axes[3].set_ylabel("phase (UI)")
    axes[3].set_xlabel("time from reset (us)")
    for axis in axes:
        axis.grid(True, linewidth=0.5)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


# ------------------------------------------------------------------------------
# Bathtub
# ------------------------------------------------------------------------------
def bathtub(source, target):
    curve = table(source, 2)
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(6.4, 4.0))
    axis.plot(curve[:, 0], np.maximum(curve[:, 1], -40), linewidth=1.2)
    axis.axhline(-12, color="grey", linestyle=":", linewidth=1)
    axis.set_xlabel("sampling instant shifted from the loop's (UI)")
    axis.set_ylabel("log10 error rate (estimate)")
    axis.set_xlim(-0.5, 0.5)
    axis.set_ylim(-40, 0)
    axis.grid(True, linewidth=0.5)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("kind", choices=["training", "bathtub"])
    parser.add_argument("source", type=pathlib.Path)
    parser.add_argument("target", type=pathlib.Path)
    args = parser.parse_args()
    args.target.parent.mkdir(parents=True, exist_ok=True)
    if args.kind == "training":
        training(args.source, args.target)
    else:
        bathtub(args.source, args.target)
    return 0


if __name__ == "__main__":
    sys.exit(main())
