#!/usr/bin/env python3
"""Operating point alone of the decks that hold dfe_core, one crossed setting changed at a time."""
import argparse
import pathlib
import re
import subprocess
import sys

import ctle_op
import kit

CASE = "slow_passives_bcs"
CTLE_VARIANTS = {
    "as_is": {}, "res_typ": {"res": "typ"}, "cap_typ": {"cap": "typ"}, "hbt_typ": {"hbt": "typ"},
    "mos_tt": {"process": "tt"}, "temp_24": {"temp": 24}, "more_steps": {},
}
STEPS = ".options gminsteps=100 srcsteps=100"
PULSE_VARIANTS = {
    "as_is": (CASE, {}), "hbt_typ": (CASE, {"hbt": "typ"}), "res_typ": (CASE, {"res": "typ"}),
    "temp_24": (CASE, {"temp": 24}), "slow_at_25": ("slow", {"temp": 25}),
}


def operating_point(folder, text):
    """Run one deck; True when ngspice found its operating point."""
    (folder / "op.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "op.log").write_text(log)
    found = result.returncode == 0 and "could not be simulated" not in log
    return found, log


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", default=str(kit.ROOT / "build" / "crossed"))
    args = parser.parse_args(argv)
    build = pathlib.Path(args.build).resolve()
    circuits = [kit.ROOT / "circuits" / f"{name}.sp" for name in ("rx_input", "ctle1", "ctle2", "dfe_core")]

    # CTLE operating point deck, idle input
    for name, moved in CTLE_VARIANTS.items():
        folder = build / "variants" / f"ctle_op_{name}"
        header = kit.prepare(folder, kit.corner_settings(CASE, **moved))
        text = ctle_op.deck_text(header, circuits, 0.0)
        if name == "more_steps":
            text = text.replace(".control", f"{STEPS}\n.control")
        found, log = operating_point(folder, text)
        figures = " ".join(f"{key} {float(value):.3f}" for key, value in
                           re.findall(r"^(ctle\w+_vce|ctle\w+_tail_\w) = (\S+)", log, re.M))
        print(f"ctle_op {name:10s} {'converges' if found else 'fails'} {figures if found else ''}", flush=True)

    # isolated-pulse deck of make crossed, its transient cut to the operating point
    pulse = build / CASE / "pulse" / f"pulse_{CASE}_25C" / "pulse.sp"
    if not pulse.exists():
        raise SystemExit(f"{pulse} missing: run make crossed CROSSED_BLOCKS=pulse first")
    lines = pulse.read_text().splitlines()
    start = lines.index(".control")
    for name, (corner, moved) in PULSE_VARIANTS.items():
        folder = build / "variants" / f"pulse_{name}"
        header = kit.prepare(folder, kit.corner_settings(corner, **moved))
        text = "\n".join([lines[0], f".include {header}"] + lines[2:start] + [".control", "op", ".endc", ".end"])
        found, _ = operating_point(folder, text + "\n")
        print(f"pulse   {name:10s} {'converges' if found else 'fails'}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
