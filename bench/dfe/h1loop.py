"""h1 loop at a marginal decision: clocks through clk_buffer at 48/52% duty, 1100 and 1010 patterns."""
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import core_bench  # noqa: E402
import dfebench  # noqa: E402
import dfemeasure  # noqa: E402
import gains  # noqa: E402

UI = core_bench.UI
H1_CODE = 63
# half of the specification's 40 mV eye height at the slow corner, at the summer output
EYE_HALF = 0.020
# eye ahead of the judged bits, where the settled h1 shares are read
PREAMBLE_EYE_HALF = 0.100
BAND = 0.05
DUTIES = (0.48, 0.52)
# aperture is a budget figure, not measured here
APERTURE_PS = 8.0
BUDGET_PS = 0.9 * UI * 1e12
# clk_buffer delay into the core's clock load, so that buffered edges land on the sampling instants
CLOCK_LEAD = 10e-12
# further corrections of the input at most, and the residual at which they stop
CORRECTIONS = 3
RESIDUAL_LIMIT = 0.1 * EYE_HALF
# input bits lead their sampling edges by this much, so that the main path has settled and
# the decision is limited by the h1 loop alone
INPUT_LEAD = 20e-12

START = [0] * 4
ONES = [1] * 6
ZEROS = [0] * 6
PATTERNS = [1, 1, 0, 0] * 3 + [1, 0] * 4 + [0, 0]
BITS = START + ONES + ZEROS + PATTERNS
FIRST_JUDGED = len(START + ONES + ZEROS)


def input_levels(bits, main, post):
    """Differential summer input for each bit: main cursor plus a post-cursor on the bit before.

    main is one value or one a bit.
    """
    symbols = [1.0 if bit else -1.0 for bit in bits]
    mains = main if isinstance(main, (list, tuple)) else [main] * len(bits)
    if len(mains) != len(bits):
        raise dfemeasure.MeasurementError("one main cursor a bit is needed")
    return [mains[0] * symbols[0] + post * symbols[0]] + [
        mains[index] * symbols[index] + post * symbols[index - 1] for index in range(1, len(symbols))]


def main_targets(bits, eye_half, step):
    """Summer output without h1 that leaves eye_half at each sampling instant once h1 subtracts step."""
    return input_levels(bits, eye_half, step)


def eye_halves(bits, marginal, strong, first_judged):
    """A strong eye ahead of the judged bits, so that the reference plateaus come from right decisions."""
    return [strong if index < first_judged else marginal for index in range(len(bits))]


def sampled(time, signal, bits, clock):
    """signal at each bit's sampling edge: rising clock edges for phase 0, falling for phase 1."""
    rising = dfemeasure.crossings(time, clock, direction=+1)
    falling = dfemeasure.crossings(time, clock, direction=-1)
    values = []
    for bit in range(len(bits)):
        edges = rising if core_bench.phase_of(bit) == 0 else falling
        if edges.size == 0:
            raise dfemeasure.MeasurementError("clock does not switch")
        edge = edges[np.argmin(np.abs(edges - core_bench.sampling_instant(bit)))]
        if abs(edge - core_bench.sampling_instant(bit)) > 0.5 * UI:
            values.append(None)
            continue
        values.append(float(np.interp(edge, time, signal)))
    return values


def corrected_levels(levels, measured, targets, gain, first=0):
    """One fixed-point step that moves each bit's input by its sampled error over the gain."""
    if len(levels) != len(measured) or len(levels) != len(targets):
        raise dfemeasure.MeasurementError("levels, samples and targets differ in length")
    result = list(levels)
    for index in range(first, len(levels)):
        if measured[index] is not None:
            result[index] = levels[index] + (targets[index] - measured[index]) / gain
    return result


def effective_gain(before, after, first, gain):
    """Gain from the input to the sampled summer output over two runs, (levels, samples) each.

    At a sampling edge the summer has not settled, so the DC gain overstates what a change of
    the input moves; the least-squares ratio of the changes over the bits from first on does
    not. A ratio outside a tenth to twice the DC gain is not trusted and gain is returned.
    """
    pairs = [(after[0][index] - before[0][index], after[1][index] - before[1][index])
             for index in range(first, len(after[0]))
             if after[1][index] is not None and before[1][index] is not None]
    spread = sum(step * step for step, _ in pairs)
    if spread <= 0:
        return gain
    ratio = sum(step * moved for step, moved in pairs) / spread
    return ratio if 0.1 * gain < ratio < 2 * gain else gain


def summer_outputs(raw):
    """Each bit's own summer output: s0 for phase-0 bits, s1 for phase-1 bits."""
    return {0: core_bench.differential(raw, "s0"), 1: core_bench.differential(raw, "s1")}


def main_samples(raw, bits):
    time = raw["time"]
    clock = raw["v(ck0p)"] - raw["v(ck0n)"]
    outputs = summer_outputs(raw)
    per_phase = {phase: sampled(time, outputs[phase], bits, clock) for phase in (0, 1)}
    return [per_phase[core_bench.phase_of(bit)][bit] for bit in range(len(bits))]


def edge_offset(time, clock):
    """Median offset of the rising clock edges from the phase-0 sampling instants (odd UI)."""
    rising = dfemeasure.crossings(time, clock, direction=+1)
    if rising.size == 0:
        raise dfemeasure.MeasurementError("clock does not switch")
    nominal = (2 * np.round((rising / UI - 1) / 2) + 1) * UI
    return float(np.median(rising - nominal))


def plateau(time, signal, start, stop):
    time = np.asarray(time, dtype=float)
    window = (time >= start) & (time <= stop)
    if window.sum() < 2:
        raise dfemeasure.MeasurementError("plateau window holds no samples")
    return float(np.mean(np.asarray(signal, dtype=float)[window]))


def settled_from(time, signal, target, band, start, check, limit):
    """Time from which signal stays within band of target up to check.

    If signal is outside the band at check, the first entry after check (up to limit)
    is returned instead, so a loop that closes late reads late. No entry raises.
    """
    time, signal = dfemeasure._checked(time, signal)
    if not time[0] <= start < check < limit <= time[-1]:
        raise dfemeasure.MeasurementError("settling window outside the waveform")
    error = np.abs(signal - target) - band
    if np.interp(check, time, error) <= 0:
        span = (time > start) & (time < check)
        times = np.concatenate(([start], time[span], [check]))
        errors = np.interp(times, time, error)
        outside = np.nonzero(errors > 0)[0]
        if outside.size == 0:
            return start
        last = outside[-1]
        e0, e1 = errors[last], errors[last + 1]
        return times[last] + e0 / (e0 - e1) * (times[last + 1] - times[last])
    span = (time > check) & (time <= limit)
    times = np.concatenate(([check], time[span]))
    errors = np.interp(times, time, error)
    inside = np.nonzero(errors <= 0)[0]
    if inside.size == 0:
        raise dfemeasure.MeasurementError(f"h1 share not within its band by {limit:.4g} s")
    first = inside[0]
    e0, e1 = errors[first - 1], errors[first]
    return times[first - 1] + e0 / (e0 - e1) * (times[first] - times[first - 1])


def loop_edges(time, clock, latch, share, bits, phase, targets, first_judged):
    """h1 loop of each judged decision of one phase into the other phase's summer.

    phase 0 samples on rising clock edges and phase 1 on falling ones. targets maps a
    decision (0 or 1) to the settled h1 share in the receiving summer. Returns a list of
    (bit, flipped, clock_to_q, settled_after_edge, interval_to_next_edge, right).
    """
    sampling = dfemeasure.crossings(time, clock, direction=+1 if phase == 0 else -1)
    receiving = dfemeasure.crossings(time, clock, direction=-1 if phase == 0 else +1)
    band = BAND * abs(targets[1] - targets[0])
    if band <= 0:
        raise dfemeasure.MeasurementError("h1 share shows no step")
    rows = []
    previous = None
    for bit in range(first_judged - 2, len(bits) - 1):
        if core_bench.phase_of(bit) != phase:
            continue
        edge = sampling[np.argmin(np.abs(sampling - core_bench.sampling_instant(bit)))]
        if abs(edge - core_bench.sampling_instant(bit)) > 0.5 * UI:
            raise dfemeasure.MeasurementError(f"no sampling edge near bit {bit}")
        later = receiving[receiving > edge]
        if later.size == 0:
            raise dfemeasure.MeasurementError(f"no receiving edge after bit {bit}")
        check = later[0]
        decision = int(np.interp(edge + 0.6 * UI, time, latch) > 0)
        if bit < first_judged:
            previous = decision
            continue
        flipped = decision != previous
        clock_to_q = None
        if flipped:
            # the latch may already have crossed in its transparent half, so the delay can be negative
            direction = +1 if decision else -1
            crossing = dfemeasure.crossings(time, latch, direction=direction)
            near = crossing[(crossing > edge - UI) & (crossing <= edge + 0.6 * UI)]
            if near.size == 0:
                raise dfemeasure.MeasurementError(f"phase {phase} output does not cross near bit {bit}")
            clock_to_q = near[-1] - edge
        right = decision == bits[bit]
        # a wrong decision is counted, not timed: its share heads for a target the bench did not plan
        settled = settled_from(time, share, targets[decision], band, edge, check, check + 0.5 * UI) - edge \
            if right else None
        rows.append((bit, flipped and right, clock_to_q if right else None, settled, check - edge, right))
        previous = decision
    return rows


def loop_figures(rows, aperture):
    """Worst loop over the edges: settling after the sampling edge, aperture, and the half
    cycle's shortfall from one UI (its duty-cycle loss)."""
    if not rows:
        raise dfemeasure.MeasurementError("no edges")
    timed = [row for row in rows if row[3] is not None]
    if not timed:
        raise dfemeasure.MeasurementError("no right decision to time")
    loops = [row[3] + aperture + (UI - row[4]) for row in timed]
    worst = int(np.argmax(loops))
    rows_all, rows = rows, timed
    flips = [row for row in rows if row[1]]
    if not flips:
        raise dfemeasure.MeasurementError("no right decision flipped")
    clock_to_q = max(row[2] for row in flips)
    settling = max(row[3] - row[2] for row in flips)
    return {"loop": loops[worst], "bit": rows[worst][0], "clock_to_q": clock_to_q,
            "settling": settling, "duty_loss": max(UI - row[4] for row in rows),
            "errors": sum(not row[5] for row in rows_all), "decisions": len(rows_all)}


def shares(with_h1, without_h1):
    time = with_h1["time"]
    result = {}
    for phase in (0, 1):
        other = np.interp(time, without_h1["time"], core_bench.differential(without_h1, f"s{phase}"))
        result[phase] = core_bench.differential(with_h1, f"s{phase}") - other
    return result


def targets_of(time, share):
    """Settled h1 share for a one and a zero, from the runs of ones and zeros ahead of the patterns."""
    ones_end = len(START + ONES) * UI
    zeros_end = FIRST_JUDGED * UI
    return {1: plateau(time, share, ones_end - 1.5 * UI, ones_end - 0.5 * UI),
            0: plateau(time, share, zeros_end - 1.5 * UI, zeros_end - 0.5 * UI)}


def measure(with_h1, without_h1, bits=BITS, aperture=APERTURE_PS * 1e-12):
    """Loop figures of each phase into the other's summer; a phase whose loop cannot be timed
    gets its reason as a string instead."""
    time = with_h1["time"]
    clock = with_h1["v(ck0p)"] - with_h1["v(ck0n)"]
    share = shares(with_h1, without_h1)
    result = {}
    for phase in (0, 1):
        receiver = 1 - phase
        targets = targets_of(time, share[receiver])
        try:
            rows = loop_edges(time, clock, core_bench.differential(with_h1, f"d{phase}"), share[receiver],
                              bits, phase, targets, FIRST_JUDGED)
            result[phase] = loop_figures(rows, aperture)
            result[phase]["step"] = targets[1] - targets[0]
        except dfemeasure.MeasurementError as error:
            result[phase] = str(error)
    return result


def main(argv=None):
    args, settings = dfebench.corner_from_args(argv)
    run_dir = pathlib.Path(args.dir) / f"h1loop_{settings['name']}_{settings['temp']:g}C"
    header = dfebench.prepare(run_dir, settings)
    cpu_total = 0.0

    # marginal input from this corner's own summer gain and h1 step
    raws = {}
    for case in ("base", "h1"):
        raws[case], cpu = dfebench.simulate(gains.deck(settings, header, case), run_dir, f"gains_{case}",
                                            f"gains_{case}.raw", args.power_up)
        cpu_total += cpu
    gain, h1_lsb = gains.summer_and_h1(raws)
    full = H1_CODE * h1_lsb
    eyes = eye_halves(BITS, EYE_HALF, PREAMBLE_EYE_HALF, FIRST_JUDGED)
    levels = input_levels(BITS, [eye / gain for eye in eyes], full / gain)
    print(f"corner {settings['name']} temp {settings['temp']} vcc {settings['vcc']} (schematic)")
    print(f"summer gain {gain:.3f}, h1 step {full * 1e3:.1f} mV at code {H1_CODE}; input post-cursor"
          f" {full / gain * 1e3:.1f} mV, main {EYE_HALF / gain * 1e3:.1f} mV")

    targets = main_targets(BITS, eyes, full)

    def simulate(name, duty, h1, levels, edge_offset=0.0):
        nonlocal cpu_total
        text = core_bench.deck(settings, header, BITS, 0.0, {"h1": h1}, raw_name=f"{name}.raw",
                               step=0.25e-12, clock_buffer=True, duty=duty, clock_lead=CLOCK_LEAD,
                               levels=levels, input_lead=INPUT_LEAD - edge_offset)
        raw, cpu = dfebench.simulate(text, run_dir, name, f"{name}.raw", args.power_up)
        cpu_total += cpu
        return raw

    # one correction of the input, so that the summer output without h1 hits its targets
    first = simulate("h1_zero_calibration", DUTIES[0], 0, levels)
    levels = corrected_levels(levels, main_samples(first, BITS), targets, gain, first=len(START))

    # the buffer delay differs by corner, so the input follows the phase-0 edges it measured
    offset = edge_offset(first["time"], first["v(ck0p)"] - first["v(ck0n)"])
    print(f"phase-0 edges {offset * 1e12:+.1f} ps from their sampling instants; input moved with them")

    def residual_of(raw):
        return max(abs(value - target) for value, target in
                   zip(main_samples(raw, BITS)[FIRST_JUDGED:], targets[FIRST_JUDGED:]))

    # A slow summer carries more of each bit into the next than one correction takes out,
    # so the input is corrected again, a limited number of times, until the judged bits sit
    # within RESIDUAL_LIMIT of their targets. The last run is the first duty's run without h1.
    checked = simulate(f"h1_zero_{DUTIES[0] * 100:.0f}", DUTIES[0], 0, levels, offset)
    step_gain, before = gain, None
    for count in range(CORRECTIONS):
        residual = residual_of(checked)
        if residual <= RESIDUAL_LIMIT:
            break
        samples = main_samples(checked, BITS)
        if before is not None:
            step_gain = effective_gain(before, (levels, samples), len(START), gain)
        print(f"correction {count + 1}: summer output without h1 within {residual * 1e3:.1f} mV of its targets;"
              f" input corrected again at a gain of {step_gain:.3f}")
        before = (levels, samples)
        levels = corrected_levels(levels, samples, targets, step_gain, first=len(START))
        checked = simulate(f"h1_zero_{DUTIES[0] * 100:.0f}", DUTIES[0], 0, levels, offset)

    worst, errors, failed = None, 0, []
    for duty in DUTIES:
        without = checked if duty == DUTIES[0] else simulate(f"h1_zero_{duty * 100:.0f}", duty, 0, levels, offset)
        residual = residual_of(without)
        with_h1 = simulate(f"h1_full_{duty * 100:.0f}", duty, H1_CODE, levels, offset)
        result = measure(with_h1, without)
        print(f"duty {duty * 100:.0f}%: summer output without h1 within {residual * 1e3:.1f} mV of its"
              f" targets at the sampling edges")
        for phase, figures in result.items():
            if isinstance(figures, str):
                print(f"duty {duty * 100:.0f}% phase {phase} -> {1 - phase}: FAIL {figures}")
                failed.append((duty, phase))
                continue
            print(f"duty {duty * 100:.0f}% phase {phase} -> {1 - phase}: clock-to-Q {figures['clock_to_q'] * 1e12:.1f} ps,"
                  f" summer settling to 95% {figures['settling'] * 1e12:.1f} ps, duty loss"
                  f" {figures['duty_loss'] * 1e12:.1f} ps, h1 step {figures['step'] * 1e3:.0f} mV,"
                  f" loop {figures['loop'] * 1e12:.1f} ps (bit {figures['bit']}),"
                  f" {figures['errors']} wrong of {figures['decisions']} decisions")
            errors += figures["errors"]
            if worst is None or figures["loop"] > worst[0]:
                worst = (figures["loop"], duty, phase)
    print(f"h1_decision_errors = {errors}{' and ' + str(len(failed)) + ' loops not timed' if failed else ''}")
    if worst is None:
        raise dfemeasure.MeasurementError("no loop could be timed")
    print(f"h1_loop_ps = {worst[0] * 1e12:.1f} at {worst[1] * 100:.0f}% duty, phase {worst[2]},"
          f" aperture {APERTURE_PS} ps from the budget, against {BUDGET_PS:.2f}")
    print(f"h1_loop_margin_ps = {BUDGET_PS - worst[0] * 1e12:.1f}")
    print(f"cpu_seconds = {cpu_total:.1f}")


if __name__ == "__main__":
    main()
