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


def kept_code(codes):
    """The logic's kept code: the mean of the DITHER codes from the flip on, rounded
    half up, (sum + 32) >>> 6 in two's complement."""
    if len(codes) != plan.DITHER or any(int(code) != code for code in codes):
        raise MeasurementError(f"{len(codes)} codes where the logic averages {plan.DITHER}")
    return (sum(int(code) for code in codes) + plan.DITHER // 2) >> 6


def dithered(majority, full=plan.FULL_CODE):
    """The trim search of rx_offset_cal. majority(code, previous) gives the majority at
    a code after the majority before it (None at code 0). From code 0 the code moves one
    code against each majority; the first majority that differs from the one before is
    the flip, and the code kept is the rounded mean of the DITHER codes from the flip
    on. A step past full code ends the search with cal_fail at the code it has.
    Returns (kept code, cal_fail, codes visited)."""
    code, previous, counted, visited = 0, None, [], []
    while True:
        one = bool(majority(code, previous))
        visited.append(code)
        if counted or (previous is not None and one != previous):
            counted.append(code)
            if len(counted) == plan.DITHER:
                return kept_code(counted), False, visited
        if (one and code == full) or (not one and code == -full):
            return code, True, visited
        previous = one
        code += 1 if one else -1


def thresholds(init, up, low):
    """The majority after a long run of equal decisions, from the two walks: after ones a
    code below up decides a one, after zeros a code at or below low does."""
    def majority(code, previous):
        if previous is None:
            return init
        return code < up if previous else code <= low
    return majority


def replay(steps, full_search=False):
    """The deck's search of one slicer from its decisions in order, as (period, code,
    one, state) with the state the deck was in; returns what the search found. The
    codes must follow from the decisions, and the search must end where it did."""
    if not steps:
        raise MeasurementError("a slicer made no decision")
    waiting = [index for index, step in enumerate(steps) if step[3] == plan.WAIT]
    if waiting != list(range(len(waiting))):
        raise MeasurementError("a slicer waited after its search started")
    run, sign, state, code = 0, None, plan.DWELL_ZERO, 0
    found = {"fail": False}
    counted = []
    for index, (period, at, one, recorded) in enumerate(steps):
        one = bool(one)
        if at != code:
            raise MeasurementError(f"period {period}: the decision was made at code {at} where the search is at {code}")
        changed = run > 0 and one != sign
        run, sign = (1, one) if run == 0 or changed else (run + 1, sign)
        if index < len(waiting):
            continue
        if recorded != state:
            raise MeasurementError(f"period {period}: the deck was in state {recorded}, the search in {state}")
        move = False
        if state == plan.DWELL_ZERO:
            if run >= plan.DWELL:
                found["init"] = one
                state = plan.DITHERING if full_search else plan.WALK
                previous = one
                move = True
        elif state == plan.WALK:
            if changed:
                found["flip"], state = code, plan.DWELL_FLIP
            else:
                move = True
        elif state == plan.DWELL_FLIP:
            if run >= plan.DWELL:
                found["turn"], state, move = one, plan.WALK_BACK, True
        elif state == plan.WALK_BACK:
            if changed:
                found["back"] = code
                if found["turn"] == found["init"]:
                    raise MeasurementError("the latch went back to its first decision in the run after its flip")
                found["up"], found["low"] = ((found["flip"], code) if found["init"] else (code, found["flip"]))
                kept, failed, _ = dithered(thresholds(found["init"], found["up"], found["low"]))
                found.update(kept=kept, fail=failed)
                state = plan.DONE
            else:
                move = True
        elif state == plan.DITHERING:
            if counted or one != previous:
                counted.append(code)
            previous = one
            if len(counted) == plan.DITHER:
                found["kept"], state = kept_code(counted), plan.DONE
            else:
                move = True
        else:
            raise MeasurementError(f"period {period}: a decision after the search ended")
        if move:
            if (one and code == plan.FULL_CODE) or (not one and code == -plan.FULL_CODE):
                found.update(kept=code, fail=True)
                state = plan.DONE
            else:
                code += 1 if one else -1
        if state == plan.DONE:
            if index != len(steps) - 1:
                raise MeasurementError("the search went on after it ended")
            return found
    raise MeasurementError(f"the search stops in state {state} at code {code}, short of its end")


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


TRACE = re.compile(r"^offset_(step|final|walks|level|windows|held|full_search)\b\s*(.*)$")


def trace(log):
    """The search and window records that .control echoed into the run log."""
    found = {"step": [], "final": {}, "walks": {}, "level": [], "windows": [], "held": False,
             "full_search": False}
    for line in log.splitlines():
        match = TRACE.match(line.strip())
        if not match:
            continue
        kind, words = match.group(1), match.group(2).split()
        try:
            if kind == "step":
                if len(words) != 5 or words[0] not in plan.SLICERS:
                    raise ValueError(words)
                found["step"].append((words[0],) + tuple(int(float(word)) for word in words[1:]))
            elif kind == "final":
                found["final"][words[0]] = (int(float(words[1])), int(float(words[2])))
            elif kind == "walks":
                found["walks"][words[0]] = tuple(int(float(word)) for word in words[1:5])
            elif kind in ("held", "full_search"):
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
    """What one slicer's search found, from its decisions read back off the waveforms;
    they and the code kept must agree with what .control did."""
    steps = []
    for name, period, code, one, state in records["step"]:
        if name != slicer:
            continue
        held = decision(at(data, plan.read_time(period, plan.GROUP[slicer]), probes(slicer)))
        if held != bool(one):
            raise MeasurementError(f"{slicer}: the waveform disagrees with the decision at period {period}")
        steps.append((period, code, held, state))
    found = replay(steps, records["full_search"])
    if records["final"].get(slicer) != (found["kept"], int(found["fail"])):
        raise MeasurementError(f"{slicer}: the deck kept {records['final'].get(slicer)}, the search gives {found['kept']}")
    if not records["full_search"] and not found["fail"]:
        walks = (int(found["init"]), found["flip"], int(found["turn"]), found["back"])
        if records["walks"].get(slicer) != walks:
            raise MeasurementError(f"{slicer}: the deck's walks {records['walks'].get(slicer)} are not {walks}")
    return found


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
            found = searched(data, records, slicer)
            final, failed = found["kept"], found["fail"]
            if "up" in found:
                result[f"up_{slicer}"] = found["up"]
                result[f"low_{slicer}"] = found["low"]
                result[f"band_{slicer}"] = found["up"] - found["low"] - 1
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
