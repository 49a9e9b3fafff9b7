"""Error decisions against tap and threshold codes set from the corner's own levels."""
import math
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import core_bench  # noqa: E402
import dfebench  # noqa: E402
import dfemeasure  # noqa: E402
import gains  # noqa: E402

UI = core_bench.UI
AMPLITUDE = 0.4
FULL_CODE = 63
SKIP = 6
# wanted distance of the threshold from the nearer level on each tight side, at the summer input
MARGIN = 15e-3
# The error latch takes a summer edge 10 to 22 ps ahead of its clock crossing (the lane's
# vernier at the three corners), so s0 is read over that window and each side is judged on
# its worst reading.
WINDOW = (-22e-12, -10e-12)


# phase-0 ones follow ones seven times and zeros four times after the first six bits
PATTERN = [1, 1, 1, 0, 0, 1, 1, 1, 0, 1, 1, 1, 1, 0, 1, 1, 0, 1, 1, 1,
           1, 1, 0, 1, 1, 0, 1, 0, 0, 1, 1, 1, 1, 1, 1, 0, 0, 0, 1, 1]


def judged_bits(bits):
    return [bit for bit in range(SKIP, len(bits) - 1) if core_bench.phase_of(bit) == 0]


def error_decisions(raw, bits):
    """Error latch output read in its hold half cycle after each phase-0 sampling edge."""
    time = raw["time"]
    error = core_bench.differential(raw, "e")
    decisions, previous = [], []
    for bit in judged_bits(bits):
        value = np.interp(core_bench.sampling_instant(bit) + 0.6 * UI, time, error)
        if abs(value) < 0.1:
            raise dfemeasure.MeasurementError(f"error latch undecided at bit {bit} ({value:.3f} V)")
        decisions.append(int(value > 0))
        previous.append(bits[bit - 1])
    return np.array(decisions), np.array(previous)


def summer_levels(raw, bits):
    """Lowest and highest s0 over the window of every phase-0 one, after a one and after a zero."""
    time = raw["time"]
    summer = core_bench.differential(raw, "s0")
    levels = {1: [], 0: []}
    for bit in judged_bits(bits):
        if not bits[bit]:
            continue
        start, stop = (core_bench.sampling_instant(bit) + edge for edge in WINDOW)
        inside = (time >= start) & (time <= stop)
        if inside.sum() < 5:
            raise dfemeasure.MeasurementError(f"too few time points in the window of bit {bit}")
        levels[bits[bit - 1]].append((summer[inside].min(), summer[inside].max()))
    if not levels[1] or not levels[0]:
        raise dfemeasure.MeasurementError("pattern lacks ones after a one or after a zero")
    return {previous: (min(low for low, _ in found), max(high for _, high in found))
            for previous, found in levels.items()}


def static_figures(settings, header, run_dir, power_up):
    """Summer gain, h1 step at the summer output and the dLev threshold line, from DC sweeps."""
    raws, cpu_total = {}, 0.0
    for case in ("base", "h1", "dlev"):
        raws[case], cpu = dfebench.simulate(gains.deck(settings, header, case), run_dir, f"gains_{case}",
                                            f"gains_{case}.raw", power_up)
        cpu_total += cpu
    gain, h1_step = gains.summer_and_h1(raws)
    offset = dfemeasure.preamp_zero(raws["base"])
    dlev_step = (dfemeasure.preamp_zero(raws["dlev"]) - offset) / gains.CODE
    if not dlev_step > 0:
        raise dfemeasure.MeasurementError("a positive dLev code must raise the threshold")
    return {"gain": gain, "h1_step": h1_step, "offset": offset, "dlev_step": dlev_step}, cpu_total


def codes_from_levels(static, plain, margin):
    """h1 code that puts a one after a one 2 x margin under the lower plain level."""
    lowest = min(plain[1][0], plain[0][0])
    wanted = plain[1][1] - lowest + 2 * margin * static["gain"]
    return min(FULL_CODE, max(1, math.ceil(wanted / static["h1_step"])))


def dlev_code(static, plain, tapped):
    """dLev code centred between a tapped one after a one and the lower plain level."""
    centre = (tapped[1][1] + min(plain[1][0], plain[0][0])) / 2
    return min(FULL_CODE, max(0, round((centre - static["offset"]) / static["dlev_step"])))


def margins(static, levels, dlev, expect_after_one):
    """Distance of each class from the threshold at the summer input, positive on the expected side."""
    threshold = static["offset"] + dlev * static["dlev_step"]
    after_one = (levels[1][0] - threshold) if expect_after_one else (threshold - levels[1][1])
    after_zero = levels[0][0] - threshold
    return after_one / static["gain"], after_zero / static["gain"]


def main(argv=None):
    args, settings = dfebench.corner_from_args(argv)
    run_dir = pathlib.Path(args.dir) / f"errlevel_{settings['name']}_{settings['temp']:g}C"
    header = dfebench.prepare(run_dir, settings)
    bits = PATTERN
    ones = np.array([bits[bit] for bit in judged_bits(bits)])
    static, cpu_total = static_figures(settings, header, run_dir, args.power_up)

    def transient(h1, dlev):
        name = f"err_h{h1}_d{dlev}"
        text = core_bench.deck(settings, header, bits, AMPLITUDE, {"h1": h1}, dlev=dlev, raw_name=f"{name}.raw")
        raw, cpu = dfebench.simulate(text, run_dir, name, f"{name}.raw", args.power_up)
        return raw, cpu

    # levels without h1, then with the h1 code they call for
    runs = {}
    raw, cpu = transient(0, 0)
    cpu_total += cpu
    plain = summer_levels(raw, bits)
    h1 = codes_from_levels(static, plain, MARGIN)
    runs[(0, 0)] = raw
    raw, cpu = transient(h1, 0)
    cpu_total += cpu
    tapped = summer_levels(raw, bits)
    runs[(h1, 0)] = raw
    dlev = dlev_code(static, plain, tapped)
    for codes in ((0, dlev), (h1, dlev)):
        runs[codes], cpu = transient(*codes)
        cpu_total += cpu

    print(f"corner {settings['name']} temp {settings['temp']} vcc {settings['vcc']} (schematic)")
    print(f"summer_gain = {static['gain']:.3f}")
    print(f"h1_lsb_mv_out = {static['h1_step'] * 1e3:.3f}")
    print(f"dlev_lsb_mv_in = {static['dlev_step'] / static['gain'] * 1e3:.3f}")
    print(f"dlev_zero_mv_in = {static['offset'] / static['gain'] * 1e3:.2f}")
    for name, levels in (("h1_off", plain), ("h1_on", tapped)):
        for previous, label in ((1, "after_one"), (0, "after_zero")):
            low, high = (value / static["gain"] * 1e3 for value in levels[previous])
            print(f"ones_{label}_{name}_mv_in = {low:.1f} to {high:.1f}")
    print(f"h1_code = {h1}")
    print(f"dlev_code = {dlev}")
    print("h1_code dlev_code error_ones_fraction ones_after_one ones_after_zero margin_one_mv margin_zero_mv")
    right = True
    for (h1_code, dlev_codes), raw in runs.items():
        expect_after_one = not (h1_code == h1 and dlev_codes == dlev)
        levels = tapped if h1_code else plain
        margin_one, margin_zero = margins(static, levels, dlev_codes, expect_after_one)
        decisions, previous = error_decisions(raw, bits)
        after_one = decisions[(ones == 1) & (previous == 1)]
        after_zero = decisions[(ones == 1) & (previous == 0)]
        expected_one = after_one.size if expect_after_one else 0
        right &= (after_one.sum() == expected_one and after_zero.sum() == after_zero.size
                  and min(margin_one, margin_zero) > 0)
        print(f"{h1_code:7d} {dlev_codes:9d} {dfemeasure.ones_fraction(decisions):19.3f}"
              f" {after_one.sum():d}/{after_one.size:d} {after_zero.sum():14d}/{after_zero.size:d}"
              f" {margin_one * 1e3:13.1f} {margin_zero * 1e3:14.1f}")
    print(f"error_decisions_right = {int(right)}")
    print(f"cpu_seconds = {cpu_total:.1f}")


if __name__ == "__main__":
    main()
