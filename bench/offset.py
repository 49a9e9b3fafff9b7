"""Slicer offset bench: the trim searches of rx_offset_cal on the transistor slicers under
mute, with fixed-seed mismatch, and the residual and trim range in mission mode.

Every sample runs the short way of bench/offset.sp. Sample 1 also runs the logic's
dithered search decision by decision, and review R8 (trim at -40 C, read at 105 C with
the codes held). Under signoff it runs once a corner and sample with SIGNOFF_HEADER,
SIGNOFF_NETLIST and SIGNOFF_DIR; by hand it builds the same header from the kit.
"""
import argparse
import os
import pathlib
import re
import resource
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import kit  # noqa: E402
import offset_deck as plan  # noqa: E402
import offset_measure as measure  # noqa: E402
import rawfile  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent

# A run that stops with the self-heating NaN at a clock edge, or misses a stop, is run
# again from the start with the next tolerance, which moves every time step after the
# power-up. Other errors are not retried.
ATTEMPTS = ("reltol=1e-4", "reltol=0.8e-4", "reltol=1.25e-4", "reltol=0.9e-4", "reltol=1.1e-4")
RETRIED = ("temperature limiting function received NaN", "offset_stopped_early")

R8_COLD = -40
R8_HOT = 105
CHECK_SEED = 1


def deck_text(header, netlist, parameters, tolerance):
    body = plan.DECK.read_text().splitlines()
    lines = [body[0], f".include {header}", f".include {netlist}"]
    for line in body[1:]:
        if line.startswith(".param hold_codes="):
            line = ".param " + " ".join(f"{name}={value}" for name, value in parameters.items())
        elif line.startswith(".option method=gear"):
            line = f".option method=gear {tolerance}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def simulate(folder, header, netlist, **given):
    """One run of the deck in its own folder, again with the next tolerance after a
    known numerical stop; returns (figures, attempts, CPU seconds)."""
    folder.mkdir(parents=True, exist_ok=True)
    kit.prepare(folder, header=header)
    parameters = {"hold_codes": 0, "hold_l1_0": 0, "hold_l1_1": 0, "hold_error": 0, "full_search": 0}
    parameters.update(given)
    cpu = 0.0
    for attempt, tolerance in enumerate(ATTEMPTS, 1):
        (folder / "offset.sp").write_text(deck_text(folder / "header.spice", netlist, parameters, tolerance))
        raw = folder / "offset.raw"
        if raw.exists():
            raw.unlink()
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        result = subprocess.run(["ngspice", "-b", "offset.sp"], cwd=folder, capture_output=True, text=True)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu += (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        log = result.stdout + result.stderr
        (folder / f"run_{attempt}.log").write_text(log)
        if result.returncode == 0 and raw.exists():
            return measure.figures(rawfile.read(raw), log), attempt, cpu
        if not any(text in log for text in RETRIED):
            raise measure.MeasurementError(f"{folder}: ngspice failed (exit {result.returncode}), see run_{attempt}.log")
    raise measure.MeasurementError(f"{folder}: every attempt stopped, see run_1.log to run_{len(ATTEMPTS)}.log")


def with_temperature(header, folder, temp):
    """A copy of the corner's header at another temperature."""
    text = pathlib.Path(header).read_text()
    if not re.search(r"^\.temp\s", text, re.M):
        raise measure.MeasurementError(f"{header} sets no temperature")
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "header_temp.spice"
    target.write_text(re.sub(r"^\.temp\s.*$", f".temp {temp:g}", text, flags=re.M))
    return target


def show(name, value):
    print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


def bench(folder, header, netlist, seed, only_r8=False):
    cpu = {}
    if not only_r8:
        short, attempts, cpu["short"] = simulate(folder / "short", header, netlist)
        for name, value in short.items():
            if name != "cpu_seconds":
                show(name, value)
        show("attempts", attempts)

        if seed == CHECK_SEED:
            full, attempts, cpu["full"] = simulate(folder / "full", header, netlist, full_search=1)
            for slicer in plan.SLICERS:
                show(f"full_code_{slicer}", full[f"code_{slicer}"])
                show(f"full_residual_{slicer}_mv", full[f"residual_{slicer}_mv"])
                show(f"full_minus_short_code_{slicer}", full[f"code_{slicer}"] - short[f"code_{slicer}"])
                show(f"full_minus_short_residual_{slicer}_mv",
                     full[f"residual_{slicer}_mv"] - short[f"residual_{slicer}_mv"])
            show("full_attempts", attempts)

    if seed == CHECK_SEED or only_r8:
        cold_header = with_temperature(header, folder / "r8_cold", R8_COLD)
        cold, _, cpu["r8_cold"] = simulate(folder / "r8_cold", cold_header, netlist)
        codes = {f"hold_{slicer}": cold[f"code_{slicer}"] for slicer in plan.SLICERS}
        hot_header = with_temperature(header, folder / "r8_hot", R8_HOT)
        hot, _, cpu["r8_hot"] = simulate(folder / "r8_hot", hot_header, netlist, hold_codes=1, **codes)
        for slicer in plan.SLICERS:
            if hot[f"code_{slicer}"] != cold[f"code_{slicer}"]:
                raise measure.MeasurementError(f"the hot run did not hold {slicer} at {cold[f'code_{slicer}']}")
            show(f"r8_code_{slicer}", cold[f"code_{slicer}"])
            show(f"r8_cold_residual_{slicer}_mv", cold[f"residual_{slicer}_mv"])
            show(f"r8_hot_residual_{slicer}_mv", hot[f"residual_{slicer}_mv"])
            show(f"r8_drift_{slicer}_mv", hot[f"residual_{slicer}_mv"] - cold[f"residual_{slicer}_mv"])

    for part, seconds in cpu.items():
        show(f"cpu_{part}_s", round(seconds, 1))
    show("cpu_seconds", round(sum(cpu.values()), 1))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--dir", default=None)
    parser.add_argument("--r8", action="store_true", help="review R8 alone, by hand")
    args = parser.parse_args(argv)

    if "SIGNOFF_DIR" in os.environ:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        seed = int(os.environ["SIGNOFF_SEED"])
    else:
        folder = pathlib.Path(args.dir or ROOT / "build" / "offset" / f"{args.corner}_{args.seed}").resolve()
        folder.mkdir(parents=True, exist_ok=True)
        header = folder / "corner.spice"
        header.write_text(kit.header_text(kit.corner_settings(args.corner), mismatch=True)
                          + f".option seed={args.seed}\n")
        netlist = folder / "cells.spice"
        netlist.write_text("".join(f".include {path}\n" for path in kit.leaf_files()))
        seed = args.seed
    bench(folder, header, netlist, seed, only_r8=args.r8)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (measure.MeasurementError, rawfile.RawError, KeyError, OSError) as error:
        print(f"offset bench failed: {error}", file=sys.stderr)
        sys.exit(1)
