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
    "ctle1_tail_p": "v(x1.tp)",
    "ctle1_tail_n": "v(x1.tn)",
    "ctle2_tail_p": "v(x2.tp)",
    "ctle2_tail_n": "v(x2.tn)",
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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", default=str(kit.ROOT / "build" / "frontend"))
    parser.add_argument("--case", help="one locked corner or crossed case instead of the table's five")
    args = parser.parse_args(argv)
    circuits = [kit.ROOT / "circuits" / f"{name}.sp" for name in ("rx_input", "ctle1", "ctle2", "dfe_core")]
    cases = [(args.case, args.case, {})] if args.case else CASES

    rows = []
    for label, corner, overrides in cases:
        settings = kit.corner_settings(corner, **overrides)
        for drive_label, drive, mute in DRIVES:
            run_dir = pathlib.Path(args.build) / "op" / f"{label}_{drive_label}"
            header = kit.prepare(run_dir, settings)
            deck = run_dir / "op.sp"
            deck.write_text(deck_text(header, circuits, drive, mute))
            log, _ = kit.run_ngspice(deck, run_dir)
            rows.append((label, settings, drive_label, parse(log)))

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
