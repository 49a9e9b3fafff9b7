#!/usr/bin/env python3
"""Operating points of the front end: HBT Vce and tail nodes of both CTLEs, idle, at full input
and under mute."""
import argparse
import pathlib
import re
import sys

import ctle_ac
import kit

# corner name, base corner, overrides
CASES = [
    ("tt", "tt", {}),
    ("slow", "slow", {}),
    ("fast", "fast", {}),
    ("slow_cold", "slow", {"temp": -40}),
    ("fast_hot", "fast", {"temp": 105}),
]

PROBES = {
    "ctle1_q1_vce": "v(c1n)-v(x1.ep)",
    "ctle1_q2_vce": "v(c1p)-v(x1.en)",
    "ctle2_q1_vce": "v(c2n)-v(x2.ep)",
    "ctle2_q2_vce": "v(c2p)-v(x2.en)",
    "ctle1_tail_node": "v(x1.tail)",
    "ctle2_tail_node": "v(x2.tail)",
    "vct": "v(vct)",
    "ctle1_out_cm": "(v(c1p)+v(c1n))/2",
    "ctle2_out_cm": "(v(c2p)+v(c2n))/2",
    "ctle1_out_diff_mv": "1000*(v(c1p)-v(c1n))",
    "ctle2_out_diff_mv": "1000*(v(c2p)-v(c2n))",
    "ctle1_mute_base": "v(x1.mbp)",
    "ctle2_mute_base": "v(x2.mbp)",
    "ctle1_mute_vbe": "v(x1.mbp)-v(x1.ep)",
    "ctle2_mute_vbe": "v(x2.mbp)-v(x2.ep)",
    "vcc_current_ma": "-1000*i(vcc)",
}

# idle and a long run of ones at full swing, in mission and under mute
DRIVES = (("idle", 0.0, False), ("full", 0.8, False), ("mute", 0.0, True), ("mute_full", 0.8, True))


def deck_text(header, circuits, drive, mute=False):
    """Operating point at a held input difference; mute asserts the CTLEs' mute."""
    summer = ctle_ac.summer_load_lines()
    if mute:
        summer = [line.replace("vmute mute_h 0 0", "vmute mute_h 0 {vcc}") for line in summer]
    lines = [
        "front end operating point",
        f".include {header}",
        *(f".include {path}" for path in circuits),
        "* Newton from zero needs more than the default 100 iterations under mute at 2.625 V and 105 C",
        ".option itl1=500",
        "vcc vcc 0 {vcc}",
        "ibn vcc vbn 100u",
        "xmbn vbn vbn 0 0 sg13_lv_nmos w=4u l=1u",
        "ibnh vcc vbnh 100u",
        "xmbnh vbnh vbnh 0 0 sg13_hv_nmos w=8u l=1u",
        f"vtp tp vct {drive / 2}",
        f"vtn tn vct {-drive / 2}",
        "rtp tp inp 50",
        "rtn tn inn 50",
        "xin inp inn vct vcc 0 rx_input",
        "x1 inp inn c1p c1n vcc vcc vcc vbn vbnh mute_h vcc 0 ctle1",
        "x2 c1p c1n c2p c2n vcc vcc vcc vbn vbnh mute_h vcc 0 ctle2",
        *summer,
        ".control",
        "op",
    ]
    for name, expr in PROBES.items():
        lines.append(f"let {name} = {expr}")
        lines.append(f"echo \"{name} = $&{name}\"")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse(log):
    values = {}
    for line in log.splitlines():
        match = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        if match and match.group(1) in PROBES:
            values[match.group(1)] = float(match.group(2))
    missing = set(PROBES) - set(values)
    if missing:
        raise RuntimeError(f"operating point lacks {sorted(missing)}")
    return values


# a power-up must hold every probe within this over its last microsecond
SETTLED_V = 1e-4
SETTLE_CHECK = 1e-6
GEAR = ".option method=gear maxord=2"


def powered_up(run_dir, header, circuits, drive, mute):
    """The probes at the end of a power-up from zero, for a deck that Newton cannot solve."""
    # the trapezoidal rule rings by half a millivolt from step to step at the 10 ns steps
    # of the power-up, so it runs under gear
    text = deck_text(header, circuits, drive, mute).replace(".control\n", f"{GEAR}\n.control\n", 1)
    lets = "\n".join(f"let {name} = {expr}" for name, expr in PROBES.items())
    data, _ = kit.from_power_up(run_dir, header, "op_power_up", text, SETTLE_CHECK,
                                vectors=" ".join(PROBES), before_write=lets)
    values = {}
    for name in PROBES:
        # a probe that is a bare node voltage comes back under v()
        wave = data[name] if name in data else data[f"v({name})"]
        # currents in mA and differences in mV are judged on their own scale
        scale = 1e3 if name.endswith(("_ma", "_mv")) else 1.0
        drift = abs(wave[-1] - wave[0]) / scale
        if drift > SETTLED_V:
            raise RuntimeError(f"{name} still moves by {drift * 1e3:.3f} mV over the last "
                               f"{SETTLE_CHECK * 1e6:g} us of the power-up")
        values[name] = float(wave[-1])
    return values


def operating_point(run_dir, header, circuits, drive, mute, power_up=False):
    """The probes by Newton, or from a power-up where Newton finds no operating point (or
    with power_up); the second item says which."""
    if power_up:
        return powered_up(run_dir, header, circuits, drive, mute), True
    deck = run_dir / "op.sp"
    deck.write_text(deck_text(header, circuits, drive, mute))
    try:
        log, _ = kit.run_ngspice(deck, run_dir)
    except RuntimeError as error:
        if not kit.no_operating_point(error):
            raise
        return powered_up(run_dir, header, circuits, drive, mute), True
    return parse(log), False


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", default=str(kit.ROOT / "build" / "frontend"))
    parser.add_argument("--case", help="one locked corner or crossed case instead of the table's five")
    parser.add_argument("--power-up", action="store_true",
                        help="read every point at the end of a power-up from zero, even where Newton converges")
    args = parser.parse_args(argv)
    circuits = [kit.ROOT / "circuits" / f"{name}.sp" for name in ("rx_input", "ctle1", "ctle2", "dfe_core")]
    cases = [(args.case, args.case, {})] if args.case else CASES

    rows = []
    for label, corner, overrides in cases:
        settings = kit.corner_settings(corner, **overrides)
        for drive_label, drive, mute in DRIVES:
            run_dir = pathlib.Path(args.build) / "op" / f"{label}_{drive_label}"
            header = kit.prepare(run_dir, settings)
            values, started = operating_point(run_dir, header, circuits, drive, mute, args.power_up)
            if started:
                print(f"{label} {drive_label}: read at the end of a power-up from zero")
            rows.append((label, settings, drive_label, values))

    names = list(PROBES)
    print("case        vcc   temp input     " + " ".join(f"{name[:13]:>13}" for name in names))
    for label, settings, drive_label, values in rows:
        print(f"{label:10s} {settings['vcc']:5.3f} {settings['temp']:5.0f} {drive_label:9s} "
              + " ".join(f"{values[name]:13.3f}" for name in names))
    vce = [values[name] for *_, values in rows for name in names if name.endswith("_vce")]
    tails = [values[name] for *_, values in rows for name in names if "_tail_" in name]
    print(f"HBT Vce {min(vce):.3f} to {max(vce):.3f} V, tail nodes {min(tails):.3f} to {max(tails):.3f} V")
    idle = {(label, drive_label): values for label, _, drive_label, values in rows}
    for label, *_ in cases:
        shift = idle[label, "mute"]["ctle2_out_cm"] - idle[label, "idle"]["ctle2_out_cm"]
        print(f"{label}: summer input common mode under mute {shift * 1e3:+.1f} mV against mission")
    return 0


if __name__ == "__main__":
    sys.exit(main())
