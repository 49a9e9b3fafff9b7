"""Clocked decision point of the error latch on a slowly stepped summer level, up and down."""
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import core_bench  # noqa: E402
import dfebench  # noqa: E402
import dfemeasure  # noqa: E402
import errlevel  # noqa: E402

UI = core_bench.UI
DLEV = 8
SPAN = 16e-3
STEP = 2e-3
BITS_PER_LEVEL = 8
# The track pair's thermal time constant is about 5 ns, and the operating point leaves the
# whole tail in one track device. 16 ns of alternating error decisions first bring both
# sides to the temperature that the clocked latch holds.
PREAMBLE_BITS = 256
PREAMBLE_SWING = 0.1
TRACK_NODES = ("v(xerr.xq1.t)", "v(xerr.xq2.t)")


def staircase(line, direction):
    """Summer input levels: the preamble, then the staircase across the line."""
    levels = []
    for index in range(PREAMBLE_BITS // 4):
        levels += [line + PREAMBLE_SWING] * 2 + [line - PREAMBLE_SWING] * 2
    steps = direction * np.arange(-SPAN, SPAN + STEP / 2, STEP)
    for step in steps:
        levels += [line + step] * BITS_PER_LEVEL
    return levels, steps


def decisions_by_level(raw, steps):
    """Share of error ones at each level; a decision still under 0.1 V counts as half a one."""
    time = raw["time"]
    error = core_bench.differential(raw, "e")
    found, undecided = [], 0
    for index in range(len(steps)):
        first = PREAMBLE_BITS + index * BITS_PER_LEVEL
        values = np.array([np.interp(core_bench.sampling_instant(bit) + 0.6 * UI, time, error)
                           for bit in range(first, first + BITS_PER_LEVEL) if core_bench.phase_of(bit) == 0])
        slow = np.abs(values) < 0.1
        undecided += int(slow.sum())
        found.append((np.count_nonzero((values > 0) & ~slow) + 0.5 * slow.sum()) / values.size)
    return np.array(found), undecided


def flip_point(steps, ones, direction):
    """Mean of the last level still on the old side and the first wholly on the new one."""
    old, new = (0.0, 1.0) if direction > 0 else (1.0, 0.0)
    turned = np.flatnonzero(ones == new)
    if turned.size == 0 or ones[0] != old:
        raise dfemeasure.MeasurementError("the staircase does not cross the decision point")
    first_new = turned[0]
    last_old = np.flatnonzero(ones[:first_new] == old)[-1]
    return (steps[last_old] + steps[first_new]) / 2


def track_difference(raw, bit):
    at = core_bench.sampling_instant(bit)
    first, second = (np.interp(at, raw["time"], raw[name]) for name in TRACK_NODES)
    return first - second


def main(argv=None):
    args, settings = dfebench.corner_from_args(argv)
    run_dir = pathlib.Path(args.dir) / f"errpoint_{settings['name']}_{settings['temp']:g}C"
    header = dfebench.prepare(run_dir, settings)
    static, cpu_total = errlevel.static_figures(settings, header, run_dir, args.power_up)
    gain = static["gain"]
    line = (static["offset"] + DLEV * static["dlev_step"]) / gain

    points, heating, undecided = {}, {}, {}
    for direction, name in ((1, "up"), (-1, "down")):
        levels, steps = staircase(line, direction)
        text = core_bench.deck(settings, header, [1] * len(levels), 0.4, {}, dlev=DLEV * errlevel.DLEV_LSB,
                               levels=levels, raw_name=f"point_{name}.raw", extra_save=TRACK_NODES)
        raw, cpu = dfebench.simulate(text, run_dir, f"point_{name}", f"point_{name}.raw", args.power_up)
        cpu_total += cpu
        ones, undecided[name] = decisions_by_level(raw, steps)
        points[name] = flip_point(steps, ones, direction)
        heating[name] = (track_difference(raw, 1), track_difference(raw, PREAMBLE_BITS))

    print(f"corner {settings['name']} temp {settings['temp']} vcc {settings['vcc']} (schematic)")
    print(f"dlev_code = {DLEV}")
    print(f"dc_line_mv_in = {line * 1e3:.2f}")
    for name in ("up", "down"):
        print(f"point_{name}_mv_in = {points[name] * 1e3:+.1f}")
        start, after = heating[name]
        print(f"undecided_{name} = {undecided[name]}")
        print(f"track_pair_dt_{name}_k = {start:+.2f} at the start, {after:+.2f} after the preamble")
    print(f"point_centre_mv_in = {(points['up'] + points['down']) / 2 * 1e3:+.1f}")
    print(f"point_hysteresis_mv_in = {(points['up'] - points['down']) / 2 * 1e3:.1f}")
    print(f"cpu_seconds = {cpu_total:.1f}")


if __name__ == "__main__":
    main()
