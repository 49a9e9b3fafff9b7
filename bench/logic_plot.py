#!/usr/bin/env python3
"""Plots of the model: the codes of one training run, and the margin through the ramp."""
import argparse
import pathlib
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
MODES = ["RESET", "OFFSET_CAL", "CTLE_SEARCH", "DFE_ADAPT", "MISSION", "FROZEN"]
COLUMNS = ["time_us", "mode", "ctle1", "ctle2", "tap1", "tap2", "tap3", "dlev", "trim0", "trim1", "trime"]


def read_trace(path):
    return read_table(path, COLUMNS, "trace")


RAMP_COLUMNS = ["time_us", "temp_c", "vcc_delta_v", "margin_mv"]


def read_table(path, columns, what):
    lines = pathlib.Path(path).read_text().splitlines()
    if not lines or lines[0].split() != columns:
        raise ValueError(f"{path}: not a {what} of the model")
    rows = np.array([[float(v) for v in line.split()] for line in lines[1:] if line.strip()])
    if rows.ndim != 2 or rows.shape[0] < 2 or rows.shape[1] != len(columns):
        raise ValueError(f"{path}: too few or garbled rows")
    return {name: rows[:, i] for i, name in enumerate(columns)}


def read_ramp(path):
    return read_table(path, RAMP_COLUMNS, "ramp trace")


def plot_ramp(ramp, trained_mv, out, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(6.4, 3.4), dpi=80)
    axes.plot(ramp["temp_c"], ramp["margin_mv"], linewidth=1, label="margin at an estimated 1e-12")
    axes.axhline(trained_mv, color="grey", linewidth=0.6, linestyle="--", label="trained")
    axes.axhline(0.7 * trained_mv, color="tab:red", linewidth=0.6, label="70% of trained (row)")
    axes.set_xlabel("temperature through the ramp (C); vcc falls 5% with it")
    axes.set_ylabel("margin (mV)")
    axes.set_ylim(0, 1.15 * max(trained_mv, float(np.max(ramp["margin_mv"]))))
    axes.set_title(title, fontsize=8)
    axes.legend(fontsize=6, loc="lower left")
    figure.tight_layout()
    figure.savefig(out)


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


def run(model, params, seed, *options):
    result = subprocess.run([model, f"+params={params}", f"+seed={seed}", *options],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(result.stdout + result.stderr)
    return result.stdout


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model", required=True)
    parser.add_argument("--dir", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--ramp", action="store_true", help="the margin through the ramp instead")
    parser.add_argument("--params", default=str(ROOT / "tests" / "cases" / "logic_params_tt.txt"),
                        help="parameter file; the model bench writes one into its run folder")
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args()
    directory = pathlib.Path(args.dir)
    directory.mkdir(parents=True, exist_ok=True)
    params = pathlib.Path(args.params).resolve()
    if params.parent == ROOT / "tests" / "cases":
        source = "typical parameter case"
    else:
        source = f"parameters from the bench run folder {params.parent.name}"
    try:
        if args.ramp:
            trace = directory / "ramp.txt"
            output = run(args.model, params, args.seed, "+scenario=ramp", f"+ramp_trace={trace}")
            trained = [float(line.split("=")[1]) for line in output.splitlines()
                       if line.startswith("trained_margin_mv =")]
            if len(trained) != 1:
                raise RuntimeError("the ramp printed no trained margin")
            plot_ramp(read_ramp(trace), trained[0], args.out,
                      f"make ramp-plot: model, {source}, seed {args.seed}")
        else:
            trace = directory / "trace.txt"
            run(args.model, params, args.seed, "+scenario=trace", f"+trace={trace}")
            plot(read_trace(trace), args.out, f"make training-plot: model, {source}, seed {args.seed}")
    except (RuntimeError, ValueError) as error:
        print(error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
