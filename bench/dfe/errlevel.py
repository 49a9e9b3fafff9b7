"""Error decisions against the tap and threshold codes: the error latch reads s0 after the taps."""
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import core_bench  # noqa: E402
import dfebench  # noqa: E402
import dfemeasure  # noqa: E402

UI = core_bench.UI
AMPLITUDE = 0.4
H1_CODES = (0, 25)
DLEV_CODES = (0, 22)
H1_LSB = 16e-6
DLEV_LSB = 16e-6
SKIP = 6


# phase-0 ones follow ones seven times and zeros four times after the first six bits
PATTERN = [1, 1, 1, 0, 0, 1, 1, 1, 0, 1, 1, 1, 1, 0, 1, 1, 0, 1, 1, 1,
           1, 1, 0, 1, 1, 0, 1, 0, 0, 1, 1, 1, 1, 1, 1, 0, 0, 0, 1, 1]


def error_decisions(raw, bits):
    """Error latch output read in its hold half cycle after each phase-0 sampling edge."""
    time = raw["time"]
    error = core_bench.differential(raw, "e")
    decisions, previous = [], []
    for bit in range(SKIP, len(bits) - 1):
        if core_bench.phase_of(bit) != 0:
            continue
        value = np.interp(core_bench.sampling_instant(bit) + 0.6 * UI, time, error)
        if abs(value) < 0.1:
            raise dfemeasure.MeasurementError(f"error latch undecided at bit {bit} ({value:.3f} V)")
        decisions.append(int(value > 0))
        previous.append(bits[bit - 1])
    return np.array(decisions), np.array(previous)


def main(argv=None):
    args, settings = dfebench.corner_from_args(argv)
    run_dir = pathlib.Path(args.dir) / f"errlevel_{settings['name']}_{settings['temp']:g}C"
    header = dfebench.prepare(run_dir, settings)
    bits = PATTERN
    ones = np.array([bits[bit] for bit in range(SKIP, len(bits) - 1) if core_bench.phase_of(bit) == 0])
    print(f"corner {settings['name']} temp {settings['temp']} vcc {settings['vcc']} (schematic)")
    print("h1_code dlev_code error_ones_fraction ones_after_one ones_after_zero")
    cpu_total = 0.0
    for h1 in H1_CODES:
        for dlev in DLEV_CODES:
            name = f"err_h{h1}_d{dlev}"
            text = core_bench.deck(settings, header, bits, AMPLITUDE, {"h1": h1 * H1_LSB},
                                   dlev=dlev * DLEV_LSB, raw_name=f"{name}.raw")
            raw, cpu = dfebench.simulate(text, run_dir, name, f"{name}.raw", args.power_up)
            cpu_total += cpu
            decisions, previous = error_decisions(raw, bits)
            after_one = decisions[(ones == 1) & (previous == 1)]
            after_zero = decisions[(ones == 1) & (previous == 0)]
            print(f"{h1:7d} {dlev:9d} {dfemeasure.ones_fraction(decisions):19.3f}"
                  f" {after_one.sum():d}/{after_one.size:d} {after_zero.sum():14d}/{after_zero.size:d}")
    print(f"cpu_seconds = {cpu_total:.1f}")


if __name__ == "__main__":
    main()
