#!/usr/bin/env python3
"""Operating points of the front end: HBT Vce and tail nodes of both CTLEs, idle and at full input."""
import argparse
import pathlib
import re
import sys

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
    "vcc_current_ma": "-1000*i(vcc)",
}


def deck_text(header, circuits, drive):
    lines = [
        "front end operating point",
        f".include {header}",
        *(f".include {path}" for path in circuits),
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
        "x1 inp inn c1p c1n vcc vcc vcc vbn vbnh vcc 0 ctle1",
        "x2 c1p c1n c2p c2n vcc vcc vcc vbn vbnh vcc 0 ctle2",
        "cl1 c2p 0 40f",
        "cl2 c2n 0 40f",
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
    args = parser.parse_args(argv)
    circuits = [kit.ROOT / "circuits" / f"{name}.sp" for name in ("rx_input", "ctle1", "ctle2")]

    rows = []
    for label, corner, overrides in CASES:
        settings = kit.corner_settings(corner, **overrides)
        for drive_label, drive in (("idle", 0.0), ("full", 0.8)):
            run_dir = pathlib.Path(args.build) / "op" / f"{label}_{drive_label}"
            header = kit.prepare(run_dir, settings)
            deck = run_dir / "op.sp"
            deck.write_text(deck_text(header, circuits, drive))
            log, _ = kit.run_ngspice(deck, run_dir)
            rows.append((label, settings, drive_label, parse(log)))

    names = list(PROBES)
    print("case        vcc   temp input " + " ".join(f"{name[:13]:>13}" for name in names))
    for label, settings, drive_label, values in rows:
        print(f"{label:10s} {settings['vcc']:5.3f} {settings['temp']:5.0f} {drive_label:5s} "
              + " ".join(f"{values[name]:13.3f}" for name in names))
    vce = [values[name] for *_, values in rows for name in names if name.endswith("_vce")]
    tails = [values[name] for *_, values in rows for name in names if "_tail_" in name]
    print(f"HBT Vce {min(vce):.3f} to {max(vce):.3f} V, tail nodes {min(tails):.3f} to {max(tails):.3f} V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
