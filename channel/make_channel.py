#!/usr/bin/env python3
"""Writes channel/channel.sp, the project's model of 2 m of 100 ohm twinax with package and board traces.

Each side is a matched RLGC ladder that carries the loss with the bulk delay taken out,
followed by a lossless T line that carries the delay. The series arms hold the DC
resistance and parallel R-L sections fitted to the skin and dielectric loss; the shunt
arms hold their duals (series R-C sections), so that the ladder stays at 50 ohm however
little delay it keeps. The same element values are evaluated here by ABCD matrices, so
that the budget and the check see exactly the netlist.
"""
import argparse
import pathlib

import numpy as np
from scipy.optimize import brentq, nnls

HERE = pathlib.Path(__file__).resolve().parent
NETLIST = HERE / "channel.sp"

Z0 = 50.0
SECTIONS = 12
LADDER_DELAY = 48e-12
TX_PAD = 200e-15
RX_PAD = 150e-15
TARGET_DB = 16.0
TARGET_FREQ = 8e9

# Channels beside the specification's, for benches run by hand: more loss, or a
# receive-end line in two sections whose second one (the package) has another impedance.
# Each is scaled to its own loss at 8 GHz like the specification's.
VARIANTS = {
    "specification": {},
    "loss_20db": {"target_db": 20.0},
    "package_step": {"step": (42.5, 100e-12)},
}

# corner frequencies of the R-L sections, a factor 4 apart
BRANCH_CORNERS = 0.05e9 * 4.0 ** np.arange(6)
FIT_BAND = (0.05e9, 40e9)

# name, length (m), delay (s/m), DC resistance a side (ohm/m), skin and dielectric loss at 8 GHz (dB/m)
SEGMENTS = [
    ("package traces, 2 x 15 mm", 0.030, 6.5e-9, 30.0, 25.0, 20.0),
    ("board traces, 2 x 75 mm", 0.150, 6.7e-9, 12.0, 13.0, 17.0),
    ("twinax, 26 AWG", 2.000, 4.3e-9, 0.14, 3.9, 0.35),
]


def segment_totals():
    """Total delay, DC resistance a side, skin and dielectric loss (dB at 8 GHz) before scaling."""
    delay = sum(length * per_m for _, length, per_m, *_ in SEGMENTS)
    rdc = sum(length * r for _, length, _, r, _, _ in SEGMENTS)
    skin = sum(length * s for _, length, _, _, s, _ in SEGMENTS)
    dielectric = sum(length * d for _, length, _, _, _, d in SEGMENTS)
    return delay, rdc, skin, dielectric


def loss_np(freq, scale):
    """Skin and dielectric attenuation of the whole line in neper, DC resistance excluded."""
    _, _, skin_db, dielectric_db = segment_totals()
    ratio = np.asarray(freq, dtype=float) / TARGET_FREQ
    return scale * (skin_db * np.sqrt(ratio) + dielectric_db * ratio) / (20 / np.log(10))


def fit_branches(scale):
    """Total R of each R-L section, non-negative least squares on the relative attenuation."""
    freq = np.geomspace(*FIT_BAND, 200)
    target = Z0 * loss_np(freq, scale)
    ratio2 = (freq[:, None] / BRANCH_CORNERS[None, :]) ** 2
    basis = ratio2 / (1 + ratio2)
    weight = 1 / target
    resistance, _ = nnls(basis * weight[:, None], target * weight)
    inductance = resistance / (2 * np.pi * BRANCH_CORNERS)
    return resistance, inductance


class Ladder:
    """Element values of one side; totals over the line, split evenly into SECTIONS.

    step, as (impedance, delay), splits the receive end's T line into two sections, the
    second of that impedance and delay; the line's total delay stays the same.
    """

    def __init__(self, scale, step=None, target_db=TARGET_DB):
        self.scale = scale
        self.step = step
        self.target_db = target_db
        delay, self.rdc, _, _ = segment_totals()
        self.line_delay = delay
        self.delay = delay - LADDER_DELAY - (step[1] if step else 0.0)
        self.inductance = Z0 * LADDER_DELAY
        self.capacitance = LADDER_DELAY / Z0
        self.branch_r, self.branch_l = fit_branches(scale)

    def series_z(self, s):
        """Impedance of one series arm."""
        n = SECTIONS
        z = self.rdc / n + s * self.inductance / n
        for r, l in zip(self.branch_r, self.branch_l):
            z = z + (r / n) * (s * l / n) / (r / n + s * l / n)
        return z

    def shunt_y(self, s, share=1.0):
        """Admittance of one shunt arm; share 0.5 for the two end arms."""
        n = SECTIONS
        y = s * share * self.capacitance / n
        for r, l in zip(self.branch_r, self.branch_l):
            resistor = Z0 ** 2 * n / (r * share)
            capacitor = share * l / (n * Z0 ** 2)
            y = y + s * capacitor / (1 + s * resistor * capacitor)
        return y

    def abcd(self, freq, delay=None):
        """ABCD matrices of one side from ip to op, shape (nfreq, 2, 2)."""
        freq = np.asarray(freq, dtype=float)
        s = 2j * np.pi * freq
        one = np.ones_like(s)
        total = _shunt(self.shunt_y(s, 0.5))
        series = _series(self.series_z(s))
        inner = _shunt(self.shunt_y(s))
        for index in range(SECTIONS):
            total = total @ series
            total = total @ (inner if index < SECTIONS - 1 else _shunt(self.shunt_y(s, 0.5)))
        line_delay = self.delay if delay is None else delay
        total = total @ _line(freq, Z0, line_delay)
        if self.step:
            total = total @ _line(freq, *self.step)
        return total


def _line(freq, impedance, delay):
    one = np.ones_like(freq, dtype=complex)
    beta = 2 * np.pi * freq * delay
    return np.stack([np.stack([np.cos(beta) * one, 1j * impedance * np.sin(beta)], -1),
                     np.stack([1j * np.sin(beta) / impedance, np.cos(beta) * one], -1)], -2)


def _series(z):
    one = np.ones_like(z)
    return np.stack([np.stack([one, z], -1), np.stack([0 * one, one], -1)], -2)


def _shunt(y):
    one = np.ones_like(y)
    return np.stack([np.stack([one, 0 * one], -1), np.stack([y, one], -1)], -2)


def with_pads(abcd, freq):
    """Channel between the transmitter's and the receiver's pad capacitance."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    return _shunt(s * TX_PAD) @ abcd @ _shunt(s * RX_PAD)


def transfer(abcd):
    """Load voltage over source EMF with 50 ohm at both ends; S21 is twice this."""
    a, b, c, d = abcd[:, 0, 0], abcd[:, 0, 1], abcd[:, 1, 0], abcd[:, 1, 1]
    return Z0 / (a * Z0 + b + c * Z0 * Z0 + d * Z0)


def insertion_loss_db(ladder, freq, pads=True):
    matrices = ladder.abcd(freq)
    if pads:
        matrices = with_pads(matrices, freq)
    return -20 * np.log10(np.abs(2 * transfer(matrices)))


def solve_scale(target_db=TARGET_DB, step=None):
    """Loss scale that puts the channel with pads at exactly target_db at 8 GHz."""
    def error(scale):
        return insertion_loss_db(Ladder(scale, step), [TARGET_FREQ])[0] - target_db
    return brentq(error, 0.5, 3.0, xtol=1e-6)


def build(variant="specification"):
    if variant not in VARIANTS:
        raise KeyError(f"unknown channel {variant}; known: {', '.join(VARIANTS)}")
    target_db = VARIANTS[variant].get("target_db", TARGET_DB)
    step = VARIANTS[variant].get("step")
    return Ladder(solve_scale(target_db, step), step, target_db)


def _value(x):
    return f"{x:.6g}"


def netlist(ladder, variant="specification"):
    n = SECTIONS
    if variant == "specification":
        title = "* 2 m of 100 ohm twinax with package and board traces, the project's channel model"
    else:
        title = f"* channel {variant}: the project's channel model changed, not the specification's channel"
    lines = [
        title,
        "* generated by channel/make_channel.py: change the generator and rerun it, never this file",
        f"* loss scale {ladder.scale:.4f}, {ladder.target_db:.1f} dB at 8 GHz with {TX_PAD * 1e15:.0f} fF"
        f" and {RX_PAD * 1e15:.0f} fF pads; line delay {ladder.line_delay * 1e9:.3f} ns",
        "* delay is the T line's part; a bench may shorten it, which changes nothing but latency",
    ]
    if ladder.step:
        lines.append(f"* receive end in two sections: {ladder.step[1] * 1e12:g} ps at {ladder.step[0]:g} ohm"
                     " after the line")
    lines.append(f".subckt channel ip in op on ref params: delay={_value(ladder.delay)}")
    for side, start, end in (("p", "ip", "op"), ("n", "in", "on")):
        lines.append(f"* {'positive' if side == 'p' else 'negative'} side")
        nodes = [start] + [f"{side}{k}" for k in range(1, n)] + [f"{side}x"]
        for k, node in enumerate(nodes):
            share = 0.5 if k in (0, n) else 1.0
            lines.append(f"c{side}{k} {node} ref {_value(share * ladder.capacitance / n)}")
            for j, (r, l) in enumerate(zip(ladder.branch_r, ladder.branch_l)):
                if r <= 0:
                    continue
                inner = f"{side}{k}g{j}"
                lines.append(f"r{side}{k}g{j} {node} {inner} {_value(Z0 ** 2 * n / (r * share))}")
                lines.append(f"c{side}{k}g{j} {inner} ref {_value(share * l / (n * Z0 ** 2))}")
        for k in range(n):
            left, right = nodes[k], nodes[k + 1]
            chain = [left, f"{side}{k}a", f"{side}{k}b"]
            lines.append(f"r{side}{k} {chain[0]} {chain[1]} {_value(ladder.rdc / n)}")
            lines.append(f"l{side}{k} {chain[1]} {chain[2]} {_value(ladder.inductance / n)}")
            active = [(j, r, l) for j, (r, l) in enumerate(zip(ladder.branch_r, ladder.branch_l)) if r > 0]
            here = chain[2]
            for position, (j, r, l) in enumerate(active):
                there = right if position == len(active) - 1 else f"{side}{k}s{j}"
                lines.append(f"r{side}{k}s{j} {here} {there} {_value(r / n)}")
                lines.append(f"l{side}{k}s{j} {here} {there} {_value(l / n)}")
                here = there
        if ladder.step:
            impedance, delay = ladder.step
            lines.append(f"t{side} {side}x ref {side}y ref z0={Z0:g} td={{delay}} rel=10")
            lines.append(f"t{side}step {side}y ref {end} ref z0={impedance:g} td={_value(delay)} rel=10")
        else:
            lines.append(f"t{side} {side}x ref {end} ref z0={Z0:g} td={{delay}} rel=10")
    lines.append(".ends channel")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="write channel/channel.sp or another channel")
    parser.add_argument("--variant", default="specification", choices=list(VARIANTS))
    parser.add_argument("--output", default=None)
    args = parser.parse_args()
    if args.output is None and args.variant != "specification":
        parser.error("a channel other than the specification's needs --output")
    ladder = build(args.variant)
    pathlib.Path(args.output or NETLIST).write_text(netlist(ladder, args.variant))
    freq = np.array([1e9, 4e9, 8e9, 16e9])
    for f, loss in zip(freq, insertion_loss_db(ladder, freq)):
        print(f"{f / 1e9:4.0f} GHz  {loss:6.2f} dB")


if __name__ == "__main__":
    main()
