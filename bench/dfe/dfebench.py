"""Deck pieces and run helpers shared by the DFE block benches."""
import pathlib
import sys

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


def corner_from_args(argv=None):
    import argparse
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vcc", type=float)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--dir", default=str(ROOT / "build" / "dfe"))
    args = parser.parse_args(argv)
    settings = kit.corner_settings(args.corner, temp=args.temp, vdd=args.vdd, vcc=args.vcc)
    return args, settings
