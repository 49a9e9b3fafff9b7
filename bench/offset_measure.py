"""Slicer offset figures from the offset bench's waveforms: the trim search, the residual
after it and the trim range, all referred to the summer input."""
import os
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import offset_deck as plan  # noqa: E402
import rawfile  # noqa: E402


class MeasurementError(RuntimeError):
    pass


# a held decision must have regenerated to at least this, in volts
DECIDED = 0.1

PROBES = {"l1_0": ("v(d0p)", "v(d0n)"), "l1_1": ("v(d1p)", "v(d1n)"), "error": ("v(ep)", "v(en)")}
# which half of a walk slot each slicer tracks and holds in, and its window pass
PHASES = {"l1_0": ("track0", "held0", "low"), "l1_1": ("track1", "held1", "high"),
          "error": ("track0", "held0", "low")}


def decision(value):
    if not np.isfinite(value) or abs(value) < DECIDED:
        raise MeasurementError(f"a held output of {value * 1e3:.1f} mV is no decision")
    return value > 0


def search(first, steps, full=plan.FULL_CODE):
    """The trim search from code 0. first is the decision at code 0; steps lists
    (code, decision) along the walk in the direction that first sends it.

    Returns (final code, cal_fail). A one moves the code up, a zero down; the search
    stops at the first decision that differs from the one before and keeps that code.
    """
    direction = 1 if first else -1
    previous, code = first, 0
    for expected, (walked, one) in enumerate(steps, start=1):
        code = direction * expected
        if walked != code:
            raise MeasurementError(f"the walk reached code {walked} where the search is at {code}")
        if one != previous:
            return code, False
        if abs(code) == full:
            return code, True
        previous = one
    raise MeasurementError(f"the walk ends at code {code} with no change, short of the search's end")


def trip(levels, outputs):
    """Input level at which a track output crosses zero, by interpolation between the
    two levels around the one crossing; also returns the slope there."""
    levels, outputs = np.asarray(levels, float), np.asarray(outputs, float)
    if levels.size < 2 or levels.size != outputs.size or not np.all(np.isfinite(outputs)):
        raise MeasurementError("a window needs two or more finite levels")
    signs = np.sign(outputs)
    changes = np.flatnonzero(signs[:-1] * signs[1:] < 0)
    zeros = np.flatnonzero(outputs == 0)
    if changes.size + zeros.size != 1:
        raise MeasurementError(f"a window shows {changes.size + zeros.size} crossings, not one")
    if zeros.size:
        index = int(zeros[0])
        neighbour = index + 1 if index + 1 < levels.size else index - 1
        slope = (outputs[neighbour] - outputs[index]) / (levels[neighbour] - levels[index])
        return float(levels[index]), float(slope)
    index = int(changes[0])
    slope = (outputs[index + 1] - outputs[index]) / (levels[index + 1] - levels[index])
    return float(levels[index] - outputs[index] / slope), float(slope)


# track outputs within this are taken as linear in the code
LINEAR = 0.1


def track_zero(codes, outputs):
    """Code at which the track output under mute crosses zero, from a straight line
    through the linear part of the walks. A line and not the nearest pair, because the
    first code after a sign change has not settled within its 2 ns."""
    codes, outputs = np.asarray(codes, float), np.asarray(outputs, float)
    near = np.abs(outputs) < LINEAR
    if np.count_nonzero(near) < 4 or not (outputs[near].min() < 0 < outputs[near].max()):
        raise MeasurementError("the walks do not cross zero inside the linear part")
    slope, offset = np.polyfit(codes[near], outputs[near], 1)
    return float(-offset / slope)


def at(data, time, names):
    positive, negative = names
    return float(np.interp(time, data["time"], data[positive] - data[negative]))


def walk_table(data, slicer):
    """[(walk, code, summer input, track output, decision)] for one slicer."""
    track, held, _ = PHASES[slicer]
    rows = []
    for start, walk, l1, error in plan.walk_slots():
        reads = plan.walk_reads(start)
        code = error if slicer == "error" else l1
        rows.append((walk, code, at(data, reads[track], ("v(c2p)", "v(c2n)")),
                     at(data, reads[track], PROBES[slicer]), decision(at(data, reads[held], PROBES[slicer]))))
    return rows


def window_table(data, slicer):
    """{window: (summer input levels, track outputs)} in the pass where the slicer tracks."""
    _, _, phase = PHASES[slicer]
    found = {}
    for start, pass_phase, window, *_ in plan.window_slots():
        if pass_phase != phase:
            continue
        time = plan.window_read(start)
        levels, outputs = found.setdefault(window, ([], []))
        levels.append(at(data, time, ("v(c2p)", "v(c2n)")))
        outputs.append(at(data, time, PROBES[slicer]))
    return found


def centre_zero(data):
    """Summer input with the pads at zero in mission mode, from both passes."""
    times = [plan.window_read(start) for start, _, window, _, _, emf in plan.window_slots()
             if window == "centre" and emf == 0]
    if len(times) != 2:
        raise MeasurementError("the centre window has no zero level in each pass")
    return float(np.mean([at(data, time, ("v(c2p)", "v(c2n)")) for time in times]))


def slicer_figures(walks, windows, zero, error=False):
    """Search, residual and range of one slicer, in volts at the summer input."""
    up = [row for row in walks if row[0] == "up"]
    down = [row for row in walks if row[0] == "down"]
    start_up = [row for row in up if row[1] == 0]
    start_down = [row for row in down if row[1] == 0]
    if not start_up or not start_down:
        raise MeasurementError("a walk has no dwell at code 0")
    first = start_up[-1][4]
    # after a walk up whose decisions changed, a latch can hold the other decision at
    # code 0, but then the walk down is not the search's path
    if not first and start_down[-1][4]:
        raise MeasurementError("the decision at code 0 changed between the walks")
    path = up if first else down
    steps = [(row[1], row[4]) for row in path if row[1] != 0]
    final, failed = search(first, steps)
    row = next(row for row in path if row[1] == final)

    centre, gain = trip(*windows["centre"])
    if not gain > 0:
        raise MeasurementError(f"track gain {gain:.3f} is not positive")
    high, _ = trip(*windows["up"])
    low, _ = trip(*windows["down"])
    reach = plan.ERROR_RANGE_CODE if error else plan.FULL_CODE
    step = (high - low) / (2 * reach)

    # the trip equals the muted summer input where the track output crosses zero, on
    # either walk; from there the final code adds whole steps
    walked = [row for row in down[::-1] if row[1] < 0] + [start_up[-1]] + [row for row in up if row[1] > 0]
    try:
        crossing = track_zero([row[1] for row in walked], [row[3] for row in walked])
        residual = row[2] + (final - crossing) * step - zero
    except MeasurementError:
        if not failed or error:
            raise
        residual = (high if final > 0 else low) - zero
    return {"code": final, "cal_fail": int(failed), "residual": residual,
            "untrimmed": centre - zero, "range_up": high - centre, "range_down": centre - low,
            "gain": gain, "step": step}


def figures(data):
    if "time" not in data or data["time"][-1] < plan.window_read(plan.window_slots()[-1][0]):
        raise MeasurementError("the waveforms stop before the last read")
    missing = [name for names in PROBES.values() for name in names if name not in data]
    if missing or "v(c2p)" not in data or "v(c2n)" not in data:
        raise MeasurementError(f"the waveforms lack {missing or 'the summer input'}")
    zero = centre_zero(data)
    result = {"summer_zero_mv": zero * 1e3}
    residuals, ranges = [], []
    for slicer in plan.SLICERS:
        found = slicer_figures(walk_table(data, slicer), window_table(data, slicer), zero,
                               error=slicer == "error")
        result[f"code_{slicer}"] = found["code"]
        result[f"cal_fail_{slicer}"] = found["cal_fail"]
        result[f"residual_{slicer}_mv"] = found["residual"] * 1e3
        result[f"untrimmed_{slicer}_mv"] = found["untrimmed"] * 1e3
        result[f"range_up_{slicer}_mv"] = found["range_up"] * 1e3
        result[f"range_down_{slicer}_mv"] = found["range_down"] * 1e3
        result[f"track_gain_{slicer}"] = found["gain"]
        result[f"step_{slicer}_mv"] = found["step"] * 1e3
        residuals.append(abs(found["residual"]))
        ranges += [found["range_up"], found["range_down"]]
    result["residual_mv"] = max(residuals) * 1e3
    result["trim_range_mv"] = min(ranges) * 1e3
    return result


def analysis_seconds(log):
    found = re.findall(r"Total analysis time \(seconds\) = (\S+)", log)
    if not found:
        raise MeasurementError("the log gives no analysis time")
    return float(found[-1])


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    data = rawfile.read(folder / "offset.raw")
    for name, value in figures(data).items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    log = folder / "run.log"
    if log.exists():
        print(f"cpu_seconds = {analysis_seconds(log.read_text()):.1f}")


if __name__ == "__main__":
    main()
