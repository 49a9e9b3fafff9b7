"""Deck pieces and run helpers shared by the DFE block benches."""
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "bench"))

import kit  # noqa: E402
import rawfile  # noqa: E402

UI = 62.5e-12
CLOCK_PERIOD = 2 * UI
EDGE = 15e-12
SOURCE_OHMS = 50
SWING = 0.3


def vbe(temp):
    """Base-emitter voltage of a 1 mA npn13G2 stripe, used to place the bench clock at level K."""
    return 0.89 - 1.6e-3 * (temp - 25)


def clock_common_mode(settings):
    return settings["vcc"] - 0.15 - vbe(settings["temp"])


def circuit_includes(names):
    return "\n".join(f".include {ROOT / 'circuits' / (name + '.sp')}" for name in names)


def bias_lines():
    """vbn and vbnh from 100 uA into one unit device each, as the bias block makes them."""
    return "\n".join([
        "* tail gate voltages",
        "iref_lv vcc vbn 100u",
        "xmref_lv vbn vbn 0 0 sg13_lv_nmos w=4u l=1u",
        "iref_hv vcc vbnh 100u",
        "xmref_hv vbnh vbnh 0 0 sg13_hv_nmos w=8u l=1u",
    ])


def supply_lines():
    return "\n".join([
        "* supplies",
        "vvcc vcc 0 {vcc}",
        "vvdd vdd 0 {vdd}",
    ])


def clock_lines(settings, delay=0.0, name="ck0"):
    """Half-rate clock at level K through 50 ohm, 15 ps edges; p rises at delay + half a period."""
    cm = clock_common_mode(settings)
    high, low = cm + SWING / 2, cm - SWING / 2
    period = CLOCK_PERIOD
    width = period / 2 - EDGE
    start = delay + period / 2 - EDGE / 2
    return "\n".join([
        f"* {name} at level K, common mode {cm:.3f} V",
        f"v{name}p {name}p_src 0 pulse({low:.4f} {high:.4f} {start:.4e} {EDGE:.3e} {EDGE:.3e} {width:.4e} {period:.4e})",
        f"v{name}n {name}n_src 0 pulse({high:.4f} {low:.4f} {start:.4e} {EDGE:.3e} {EDGE:.3e} {width:.4e} {period:.4e})",
        f"r{name}p {name}p_src {name}p {SOURCE_OHMS}",
        f"r{name}n {name}n_src {name}n {SOURCE_OHMS}",
    ])


def pwl_bits(name, node_p, node_n, bits, bit_time, high, low, delay=0.0, edge=EDGE):
    """A differential bit stream between high and low on each side, through 50 ohm each."""
    swing = high - low
    levels = [swing if bit else -swing for bit in bits]
    return pwl_levels(name, node_p, node_n, levels, bit_time, (high + low) / 2, delay, edge)


def pwl_levels(name, node_p, node_n, levels, bit_time, common, delay=0.0, edge=EDGE):
    """A differential stream of given levels (volts, one a bit) about common, through 50 ohm each."""
    if len(levels) == 0:
        raise ValueError("no levels")
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        if levels[index] == levels[index - 1]:
            continue
        t0 = delay + index * bit_time - edge / 2
        points += [(t0, levels[index - 1]), (t0 + edge, levels[index])]

    def text(sign):
        return " ".join(f"{t:.5e} {common + sign * v / 2:.5f}" for t, v in points)

    return "\n".join([
        f"v{name}p {node_p}_src 0 pwl({text(+1)})",
        f"v{name}n {node_n}_src 0 pwl({text(-1)})",
        f"r{name}p {node_p}_src {node_p} {SOURCE_OHMS}",
        f"r{name}n {node_n}_src {node_n} {SOURCE_OHMS}",
    ])


def prepare(run_dir, settings):
    return kit.prepare(pathlib.Path(run_dir).resolve(), settings)


def run(deck_text, run_dir, name):
    run_dir = pathlib.Path(run_dir).resolve()
    deck = run_dir / f"{name}.sp"
    deck.write_text(deck_text)
    log, cpu = kit.run_ngspice(deck, run_dir)
    return log, cpu


def read_raw(path):
    return rawfile.read(path)


def analysis_line(text, keyword):
    found = [line.split() for line in text.splitlines() if line.lower().startswith(keyword + " ")]
    if len(found) != 1:
        raise ValueError(f"{len(found)} {keyword} lines in the deck, expected one")
    return found[0]


def simulate(text, run_dir, name, raw_name, power_up=False):
    """Run a deck and read the vectors it writes to raw_name; returns (vectors, CPU seconds).

    Where Newton finds no operating point, a transient deck runs again from a power-up from
    zero and a DC sweep becomes a slow ramp after one (see power_up_sweep), both on the
    deck's own axis. power_up takes that way at once.
    """
    run_dir = pathlib.Path(run_dir).resolve()
    spent = 0.0
    if not power_up:
        before = kit.children_cpu()
        try:
            _, cpu = run(text, run_dir, name)
            return read_raw(run_dir / raw_name), cpu
        except RuntimeError as error:
            if not kit.no_operating_point(error):
                raise
        spent = kit.children_cpu() - before
        print(f"{name}: no operating point by Newton", flush=True)
    print(f"{name}: run from a power-up from zero", flush=True)
    header = run_dir / "header.spice"
    if any(line.lower().startswith(".dc ") for line in text.splitlines()):
        data, more = power_up_sweep(text, run_dir, header, f"{name}_power_up")
    else:
        _, step, stop, *rest = analysis_line(text, ".tran")
        largest = kit.spice_number(rest[1]) if len(rest) > 1 else kit.spice_number(step)
        data, more = kit.from_power_up(run_dir, header, f"{name}_power_up", text, kit.spice_number(stop),
                                       pace=largest)
    return data, spent + more


# a DC sweep after a power-up: one sweep step every DWELL, read at the end of each
DWELL = 2e-9


def power_up_sweep(text, run_dir, header, name):
    """A DC sweep deck run as a ramp of its source after a power-up from zero.

    The ramp moves by one sweep step every DWELL, some ten thousand times the summer's time
    constant, so it reads as DC; breakpoints every DWELL put a time point on every level.
    Returns the vectors at the sweep's levels, as the DC run would give them.
    """
    _, source, first, last, step = analysis_line(text, ".dc")
    first, last, step = kit.spice_number(first), kit.spice_number(last), kit.spice_number(step)
    count = int(round((last - first) / step))
    length = count * DWELL
    ramp = f"pwl(0 {first!r} {length!r} {first + count * step!r})"
    data, cpu = kit.from_power_up(run_dir, header, name, text, length, pace=DWELL, sweep=(source, ramp))
    at = DWELL * np.arange(count + 1)
    result = {key: np.interp(at, data["time"], values) for key, values in data.items() if key != "time"}
    return result, cpu


def corner_from_args(argv=None):
    import argparse
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vcc", type=float)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--dir", default=str(ROOT / "build" / "dfe"))
    parser.add_argument("--power-up", action="store_true",
                        help="run every deck from a power-up from zero, even where Newton converges")
    args = parser.parse_args(argv)
    settings = kit.corner_settings(args.corner, temp=args.temp, vdd=args.vdd, vcc=args.vcc)
    return args, settings
