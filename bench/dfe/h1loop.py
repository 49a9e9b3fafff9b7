"""h1 loop timing: L1 clock-to-Q and summer settling after an h1 step, against 90% of the UI."""
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import core_bench  # noqa: E402
import dfebench  # noqa: E402
import dfemeasure  # noqa: E402

UI = core_bench.UI
H1_FULL = 1.008e-3
AMPLITUDE = 0.6
# bits 12 and 13 are ones: bit 13's input arrives while L1 0 is opaque, so L1 0 shows its clock-to-Q
FIRST_ONE = 12
LENGTH = 24
# aperture and duty-cycle allowance are budget figures, not measured here
APERTURE_PS = 8.0
DUTY_PS = 1.3
BUDGET_PS = 0.9 * UI * 1e12


def pattern():
    bits = [0] * LENGTH
    bits[FIRST_ONE] = bits[FIRST_ONE + 1] = 1
    return bits


def measure(with_h1, without_h1):
    """L1 0 clock-to-Q, summer settling after the h1 step, and the settled time after the sampling edge.

    The settled value is read just before phase 1 samples, at 14 UI, and the 5% band is
    taken on the whole h1 step, from d(k-1) = 0 to d(k-1) = 1.
    """
    time = with_h1["time"]
    clock = with_h1["v(ck0p)"] - with_h1["v(ck0n)"]
    d0 = core_bench.differential(with_h1, "d0")

    # L1 0 turns transparent on the falling edge of ck0 at 12 UI, with bit 13 already there
    falling = dfemeasure.crossings(time, clock, direction=-1)
    open_edge = falling[np.argmin(np.abs(falling - FIRST_ONE * UI))]
    d0_rise = dfemeasure.crossings(time, d0, direction=+1)
    clock_to_q = dfemeasure.delays_after([open_edge], d0_rise, 0.5 * UI)[0]

    # the h1 share of s1 is the difference between the runs with and without h1
    other_time = without_h1["time"]
    s1_without = np.interp(time, other_time, core_bench.differential(without_h1, "s1"))
    h1_share = core_bench.differential(with_h1, "s1") - s1_without
    rising = dfemeasure.crossings(time, clock, direction=+1)
    sample_edge = rising[np.argmin(np.abs(rising - (FIRST_ONE + 1) * UI))]
    window = (time >= sample_edge - 1e-12) & (time <= (FIRST_ONE + 2) * UI - 2e-12)
    before = np.interp(open_edge, time, h1_share)
    step = h1_share[window][-1] - before
    after_edge = dfemeasure.settling_time(time[window], h1_share[window], sample_edge, 0.95, step=step)

    # summer settling alone: from the d0 crossing to 95% of the whole h1 step
    crossing = open_edge + clock_to_q
    window = (time >= crossing - 1e-12) & (time <= (FIRST_ONE + 2) * UI - 2e-12)
    settle = dfemeasure.settling_time(time[window], h1_share[window], crossing, 0.95, step=step)
    return clock_to_q, settle, after_edge, step


def main(argv=None):
    args, settings = dfebench.corner_from_args(argv)
    run_dir = pathlib.Path(args.dir) / f"h1loop_{settings['name']}_{settings['temp']:g}C"
    header = dfebench.prepare(run_dir, settings)
    bits = pattern()
    raws, cpu_total = [], 0.0
    for label, h1 in (("full", H1_FULL), ("zero", 0.0)):
        text = core_bench.deck(settings, header, bits, AMPLITUDE, {"h1": h1},
                               raw_name=f"h1_{label}.raw", step=0.2e-12)
        log, cpu = dfebench.run(text, run_dir, f"h1_{label}")
        cpu_total += cpu
        raws.append(dfebench.read_raw(run_dir / f"h1_{label}.raw"))
    clock_to_q, settle, after_edge, step = measure(*raws)
    total = (clock_to_q + settle) * 1e12 + APERTURE_PS + DUTY_PS
    print(f"corner {settings['name']} temp {settings['temp']} vcc {settings['vcc']} (schematic)")
    print(f"l1_clock_to_q_ps = {clock_to_q * 1e12:.1f}")
    print(f"summer_settling_95_ps = {settle * 1e12:.1f} (from the d0 crossing, h1 step {step * 1e3:.0f} mV at s1)")
    print(f"sampling_edge_to_h1_settled_ps = {after_edge * 1e12:.1f}")
    print(f"h1_loop_ps = {total:.1f} with aperture {APERTURE_PS} and duty {DUTY_PS} from the budget,"
          f" against {BUDGET_PS:.2f}")
    print(f"h1_loop_margin_ps = {BUDGET_PS - total:.1f}")
    print(f"cpu_seconds = {cpu_total:.1f}")


if __name__ == "__main__":
    main()
