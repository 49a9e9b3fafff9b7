#!/usr/bin/env python3
"""Plots the codes of one training run on the model against time."""
import argparse
import pathlib
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
MODES = ["RESET", "OFFSET_CAL", "CTLE_SEARCH", "DFE_ADAPT", "MISSION", "FROZEN"]
COLUMNS = ["time_us", "mode", "ctle1", "ctle2", "tap1", "tap2", "tap3", "dlev", "trim0", "trim1", "trime"]


def read_trace(path):
    lines = pathlib.Path(path).read_text().splitlines()
    if not lines or lines[0].split() != COLUMNS:
        raise ValueError(f"{path}: not a trace of the model")
    rows = np.array([[float(v) for v in line.split()] for line in lines[1:] if line.strip()])
    if rows.ndim != 2 or rows.shape[0] < 2 or rows.shape[1] != len(COLUMNS):
        raise ValueError(f"{path}: too few or garbled rows")
    return {name: rows[:, i] for i, name in enumerate(COLUMNS)}


def plot(trace, out, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=80)
    time = trace["time_us"]
    for name in ("tap1", "tap2", "tap3", "dlev"):
        axes.step(time, trace[name], where="post", label=name, linewidth=1)
    for name in ("ctle1", "ctle2"):
        axes.step(time, 4 * trace[name], where="post", label=f"{name} x4", linewidth=1, linestyle="--")
    starts = np.flatnonzero(np.diff(trace["mode"], prepend=-1))
    for number, start in enumerate(starts):
        axes.axvline(time[start], color="grey", linewidth=0.5)
        axes.text(time[start] + 0.5, 62 - 8 * (number % 3), MODES[int(trace["mode"][start])], fontsize=6, va="top")
    axes.set_xlabel("time from reset (us)")
    axes.set_ylabel("code")
    axes.set_ylim(-40, 64)
    axes.set_title(title, fontsize=8)
    axes.legend(fontsize=6, ncol=3, loc="lower right")
    figure.tight_layout()
    figure.savefig(out)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model", required=True)
    parser.add_argument("--dir", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args()
    directory = pathlib.Path(args.dir)
    directory.mkdir(parents=True, exist_ok=True)
    trace = directory / "trace.txt"
    params = ROOT / "tests" / "cases" / "logic_params_tt.txt"
    result = subprocess.run([args.model, f"+params={params}", f"+seed={args.seed}", "+scenario=trace",
                             f"+trace={trace}"], capture_output=True, text=True)
    if result.returncode != 0:
        print(result.stdout + result.stderr, file=sys.stderr)
        return 1
    plot(read_trace(trace), args.out, f"make training-plot: model, typical parameter case, seed {args.seed}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
