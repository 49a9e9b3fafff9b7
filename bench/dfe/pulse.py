"""Isolated-pulse transient of the DFE core: each tap switches 1, 2 and 3 UI after its bit."""
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import core_bench  # noqa: E402
import dfebench  # noqa: E402
import dfemeasure  # noqa: E402

UI = core_bench.UI
ONES = (13, 30)
LENGTH = 42
# 0.4, 0.2 and 0.12 mA
TAPS = {"h1": 25, "h2": 25, "h3": 24}
AMPLITUDE = 0.4


def pattern():
    bits = [0] * LENGTH
    for index in ONES:
        bits[index] = 1
    return bits


def tap_window(time, current, bit):
    """Longest positive stretch of a tap pair's current near an isolated one at bit, in UI from the bit.

    A latch in its transparent half follows its summer, so a window may open before its own edge.
    """
    start = core_bench.sampling_instant(bit)
    edges = np.concatenate(([time[0]], dfemeasure.crossings(time, current), [time[-1]]))
    best = None
    for on, off in zip(edges[:-1], edges[1:]):
        if off < start - UI or on > start + 5 * UI:
            continue
        if np.interp(0.5 * (on + off), time, current) <= 0:
            continue
        if best is None or off - on > best[1] - best[0]:
            best = (on, off)
    if best is None:
        raise dfemeasure.MeasurementError(f"tap current does not switch after bit {bit}")
    return dfemeasure.delay_in_ui(best[0], start, UI), dfemeasure.delay_in_ui(best[1], start, UI)


def applied_bits(time, current, receiving_phase, bit):
    """Offsets of the receiving summer's sampling instants at which the tap subtracts this one."""
    offsets = []
    for offset in range(-1, 7):
        if core_bench.phase_of(bit + offset) != receiving_phase:
            continue
        if np.interp(core_bench.sampling_instant(bit + offset), time, current) > 0:
            offsets.append(offset)
    return offsets


def measure(raw, bits):
    time = raw["time"]
    rows = []
    for bit in ONES:
        source = core_bench.phase_of(bit)
        other = 1 - source
        receivers = {"h1": other, "h2": source, "h3": other}
        for number, tap in enumerate(("h1", "h2", "h3"), start=1):
            current = core_bench.pair_current(raw, receivers[tap], tap)
            on_ui, off_ui = tap_window(time, current, bit)
            applied = applied_bits(time, current, receivers[tap], bit)
            rows.append((bit, source, tap, on_ui, off_ui, applied, applied == [number]))
    decisions = []
    for bit in range(2, len(bits) - 1):
        phase = core_bench.phase_of(bit)
        latch = core_bench.differential(raw, f"d{phase}")
        # L1 holds its decision for the half cycle after its edge
        value = np.interp(core_bench.sampling_instant(bit) + 0.6 * UI, time, latch)
        decisions.append(int(value > 0) == bits[bit])
    return rows, all(decisions)


def main(argv=None):
    args, settings = dfebench.corner_from_args(argv)
    run_dir = pathlib.Path(args.dir) / f"pulse_{settings['name']}_{settings['temp']:g}C"
    header = dfebench.prepare(run_dir, settings)
    bits = pattern()
    text = core_bench.deck(settings, header, bits, AMPLITUDE, TAPS, raw_name="pulse.raw")
    raw, cpu = dfebench.simulate(text, run_dir, "pulse", "pulse.raw", args.power_up)
    rows, decisions_right = measure(raw, bits)
    print(f"corner {settings['name']} temp {settings['temp']} vcc {settings['vcc']}")
    print("bit phase tap on_ui off_ui applied_to_bit ok")
    for bit, phase, tap, on_ui, off_ui, applied, ok in rows:
        print(f"{bit:3d} {phase:5d} {tap} {on_ui:6.2f} {off_ui:6.2f} {applied} {'yes' if ok else 'NO'}")
    print(f"taps_at_1_2_3_ui = {int(all(row[-1] for row in rows))}")
    print(f"l1_decisions_right = {int(decisions_right)}")
    print(f"cpu_seconds = {cpu:.1f}")


if __name__ == "__main__":
    main()
