"""Slicer offset figures from the offset bench: the trim search that the deck ran, the
residual after it and the trim range, all referred to the summer input."""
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
SUMMER = ("v(c2p)", "v(c2n)")


def probes(slicer):
    positive, negative = plan.PROBES[slicer]
    return f"v({positive})", f"v({negative})"


def decision(value):
    if not np.isfinite(value) or abs(value) < DECIDED:
        raise MeasurementError(f"a held output of {value * 1e3:.1f} mV is no decision")
    return value > 0


def search(steps, full=plan.FULL_CODE, both_sides=False):
    """The trim search of rx_offset_cal from code 0 on (code, decision) pairs in the
    order they were made. A one moves the code up and a zero down; the first decision
    that differs from the one before ends the search at the code it was made at, and a
    step past full code ends it with cal_fail. Returns (final code, cal_fail).

    both_sides: the proposed search, which turns back at the first change and keeps
    the lower middle of the two changed codes."""
    expected, previous, turned = 0, None, None
    for index, (code, one) in enumerate(steps):
        if code != expected:
            raise MeasurementError(f"step {index} was made at code {code} where the search is at {expected}")
        changed = previous is not None and one != previous
        if changed and (not both_sides or turned is not None):
            if index != len(steps) - 1:
                raise MeasurementError("the search went on after its decision changed")
            return (code + turned) // 2 if both_sides else code, False
        if changed:
            turned = code
        if abs(code) == full and one == (code > 0):
            if index != len(steps) - 1:
                raise MeasurementError("the search went on past full code")
            return code, True
        previous = one
        expected = code + (1 if one else -1)
    raise MeasurementError(f"the search stops at code {expected} with no change, short of its end")


def trip(levels, outputs):
    """Input level at which a track output crosses zero, from the level closest to the
    crossing and the slope to its nearest neighbour on the other side; also returns
    that slope. The levels need not be in order."""
    levels, outputs = np.asarray(levels, float), np.asarray(outputs, float)
    if levels.size < 2 or levels.size != outputs.size or not np.all(np.isfinite(outputs)):
        raise MeasurementError("a window needs two or more finite levels")
    order = np.argsort(levels)
    levels, outputs = levels[order], outputs[order]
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
    low, high = int(changes[0]), int(changes[0]) + 1
    slope = (outputs[high] - outputs[low]) / (levels[high] - levels[low])
    nearest = low if abs(outputs[low]) < abs(outputs[high]) else high
    return float(levels[nearest] - outputs[nearest] / slope), float(slope)


def at(data, time, names):
    positive, negative = names
    return float(np.interp(time, data["time"], data[positive] - data[negative]))


TRACE = re.compile(r"^offset_(step|final|level|windows|held|both_sides)\b\s*(.*)$")


def trace(log):
    """The search and window records that .control echoed into the run log."""
    found = {"step": [], "final": {}, "level": [], "windows": [], "held": False, "both_sides": False}
    for line in log.splitlines():
        match = TRACE.match(line.strip())
        if not match:
            continue
        kind, words = match.group(1), match.group(2).split()
        try:
            if kind == "step":
                found["step"].append((words[0], int(float(words[1])), int(float(words[2])), int(float(words[3]))))
            elif kind == "final":
                found["final"][words[0]] = (int(float(words[1])), int(float(words[2])))
            elif kind in ("held", "both_sides"):
                found[kind] = True
            elif kind == "level":
                found["level"].append((words[0], words[1], int(float(words[2])), float(words[3])))
            else:
                found["windows"].append(int(float(words[0])))
        except (IndexError, ValueError) as error:
            raise MeasurementError(f"a garbled trace line: {line!r}") from error
    if len(found["windows"]) != 1:
        raise MeasurementError(f"the log holds {len(found['windows'])} window starts, not one")
    return found


def searched(data, records, slicer):
    """Final code and cal_fail of one slicer, from its decisions read back off the
    waveforms; they must agree with what .control did."""
    steps = []
    for name, period, code, one in records["step"]:
        if name != slicer:
            continue
        held = decision(at(data, plan.read_time(period, plan.GROUP[slicer]), probes(slicer)))
        if held != bool(one):
            raise MeasurementError(f"{slicer}: the waveform disagrees with the decision at period {period}")
        steps.append((code, held))
    final, failed = search(steps, both_sides=records["both_sides"])
    if records["final"].get(slicer) != (final, int(failed)):
        raise MeasurementError(f"{slicer}: the deck kept {records['final'].get(slicer)}, the search gives {final}")
    return final, failed


def window_table(data, records):
    """{(slicer, window): (summer input levels, track outputs)}, and the summer input at
    every level with the pads at zero."""
    start = plan.windows_start(records["windows"][0])
    found, zeros = {}, []
    for slicer, window, slot, emf in records["level"]:
        time = plan.level_read(start, slot)
        summer = at(data, time, SUMMER)
        levels, outputs = found.setdefault((slicer, window), ([], []))
        levels.append(summer)
        outputs.append(at(data, time, probes(slicer)))
        if emf == 0:
            zeros.append(summer)
    return found, zeros


def figures(data, log):
    records = trace(log)
    missing = [name for slicer in plan.SLICERS for name in probes(slicer) if name not in data]
    if missing or any(name not in data for name in SUMMER) or "time" not in data:
        raise MeasurementError(f"the waveforms lack {missing or 'the summer input'}")
    if not records["level"]:
        raise MeasurementError("the log holds no window levels")
    last = plan.level_read(plan.windows_start(records["windows"][0]), max(slot for *_, slot, _ in records["level"]))
    if data["time"][-1] < last - 1e-12:
        raise MeasurementError("the waveforms stop before the last read")

    windows, zeros = window_table(data, records)
    if not zeros:
        raise MeasurementError("no window level has the pads at zero")
    zero = float(np.mean(zeros))
    result = {"summer_zero_mv": zero * 1e3}
    residuals, ranges = [], []
    for slicer in plan.SLICERS:
        if records["held"]:
            final, failed = records["final"][slicer][0], False
        else:
            final, failed = searched(data, records, slicer)
        for window in plan.WINDOWS:
            if (slicer, window) not in windows:
                raise MeasurementError(f"{slicer} has no {window} window")
        centre, gain = trip(*windows[(slicer, "final")])
        if not gain > 0:
            raise MeasurementError(f"{slicer}: track gain {gain:.3f} is not positive")
        high, _ = trip(*windows[(slicer, "up")])
        low, _ = trip(*windows[(slicer, "down")])
        step = (high - low) / (2 * plan.FULL_CODE)
        # the trip at code 0 is taken back from the final code along the mean step
        untrimmed = centre - final * step
        residual = centre - zero
        result[f"code_{slicer}"] = final
        result[f"cal_fail_{slicer}"] = int(failed)
        result[f"residual_{slicer}_mv"] = residual * 1e3
        result[f"untrimmed_{slicer}_mv"] = (untrimmed - zero) * 1e3
        result[f"range_up_{slicer}_mv"] = (high - untrimmed) * 1e3
        result[f"range_down_{slicer}_mv"] = (untrimmed - low) * 1e3
        result[f"track_gain_{slicer}"] = gain
        result[f"step_{slicer}_mv"] = step * 1e3
        residuals.append(abs(residual))
        ranges += [high - untrimmed, untrimmed - low]
    result["residual_mv"] = max(residuals) * 1e3
    result["trim_range_mv"] = min(ranges) * 1e3
    result["search_periods"] = records["windows"][0]
    result["window_levels"] = len(records["level"])
    return result


def analysis_seconds(log):
    found = re.findall(r"Total analysis time \(seconds\) = (\S+)", log)
    if not found:
        raise MeasurementError("the log gives no analysis time")
    return float(found[-1])


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    log = (folder / "run.log").read_text()
    data = rawfile.read(folder / "offset.raw")
    for name, value in figures(data, log).items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_seconds = {analysis_seconds(log):.1f}")


if __name__ == "__main__":
    main()
