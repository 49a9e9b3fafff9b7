#!/usr/bin/env python3
"""Operating points of the front end: HBT Vce and tail nodes of both CTLEs, idle and at full input.

With --mute it instead runs PRBS7 through the channel with mute asserted and reports what
is left of the difference at the summer input against its idle value.
"""
import argparse
import pathlib
import re
import sys

import numpy as np

import ctle_ac
import kit
import rawfile
import transmitter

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
        *ctle_ac.summer_load_lines(),
        ".control",
        "op",
    ]
    for name, expr in PROBES.items():
        lines.append(f"let {name} = {expr}")
        lines.append(f"echo \"{name} = $&{name}\"")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# mute residual run
MUTE_CODES = (2, 3)
MUTE_BITS = 127
MUTE_START = 0.3e-9
MUTE_CHANNEL_DELAY = 0.5e-9
# the lane's channel keeps 48 ps in its ladder; the pulse has left the summer input
# well within 1 ns after its bit
MUTE_SETTLE = 1.0e-9
TRIM_STEP_MV = 0.8


def mute_deck_text(header, circuits, codes=MUTE_CODES):
    levels = transmitter.bit_levels(transmitter.prbs7(MUTE_BITS))
    lines = [
        "front end under mute, PRBS7 on the line",
        f".include {header}",
        *(f".include {path}" for path in circuits),
        "vcc vcc 0 {vcc}",
        "ibn vcc vbn 100u",
        "xmbn vbn vbn 0 0 sg13_lv_nmos w=4u l=1u",
        "ibnh vcc vbnh 100u",
        "xmbnh vbnh vbnh 0 0 sg13_hv_nmos w=8u l=1u",
        transmitter.netlist(levels, MUTE_START).rstrip(),
        f"xchannel txp txn inp inn 0 channel delay={MUTE_CHANNEL_DELAY:g}",
        "xin inp inn vct vcc 0 rx_input",
    ]
    for stage, code in zip((1, 2), codes):
        for bit in range(3):
            lines.append(f"vs{stage}{bit} s{stage}{bit} 0 {{{'vcc' if code >> bit & 1 else 0}}}")
    lines += [
        "x1 inp inn c1p c1n s10 s11 s12 vbn vbnh vcc 0 ctle1",
        "x2 c1p c1n c2p c2n s20 s21 s22 vbn vbnh vcc 0 ctle2",
        *(line.replace("vmute mute_h 0 0", "vmute mute_h 0 {vcc}") for line in ctle_ac.summer_load_lines()),
        ".save v(c2p) v(c2n) v(inp) v(inn)",
        ".control",
        "set filetype=binary",
        f"tran 1p {MUTE_START + MUTE_CHANNEL_DELAY + MUTE_SETTLE + MUTE_BITS * transmitter.UI:.4e}",
        "write mute.raw",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def mute_residual(time, summer, pads, window_start):
    """Peak of the summer difference against its idle value, and the pad swing, from window_start on.

    The idle value is the difference at time zero, where the transmitter is idle.
    """
    time, summer, pads = (np.asarray(v, float) for v in (time, summer, pads))
    if time.ndim != 1 or summer.shape != time.shape or pads.shape != time.shape or np.any(np.diff(time) <= 0):
        raise RuntimeError("need rising time and matching waveforms")
    inside = time >= window_start
    if np.count_nonzero(inside) < 10:
        raise RuntimeError("no samples in the judged window")
    swing = float(np.max(np.abs(pads[inside])))
    if swing < 1e-3:
        raise RuntimeError("no data reached the pads")
    return float(np.max(np.abs(summer[inside] - summer[0]))), swing


def mute_run(corner, build):
    run_dir = pathlib.Path(build) / f"mute_{corner}"
    header = kit.prepare(run_dir, kit.corner_settings(corner))
    circuits = [kit.ROOT / "circuits" / f"{name}.sp" for name in ("rx_input", "ctle1", "ctle2", "dfe_core")]
    circuits.append(kit.ROOT / "channel" / "channel.sp")
    stale = run_dir / "mute.raw"
    if stale.exists():
        stale.unlink()
    deck = run_dir / "mute.sp"
    deck.write_text(mute_deck_text(header, circuits))
    kit.run_ngspice(deck, run_dir)
    raw = rawfile.read(run_dir / "mute.raw")
    residual, swing = mute_residual(raw["time"], raw["v(c2p)"] - raw["v(c2n)"], raw["v(inp)"] - raw["v(inn)"],
                                    MUTE_START + MUTE_CHANNEL_DELAY)
    print(f"corner {corner}: codes {MUTE_CODES[0]} {MUTE_CODES[1]}, mute asserted, PRBS7 at the pads "
          f"+-{swing * 1e3:.1f} mV peak (schematic)")
    print(f"mute_residual_mv = {residual * 1e3:.2f}")
    print(f"trim step {TRIM_STEP_MV} mV: {'within' if residual * 1e3 <= TRIM_STEP_MV else 'over'}")
    return residual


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
    parser.add_argument("--mute", metavar="CORNER", help="run the mute residual at one corner instead")
    parser.add_argument("--case", help="one locked corner or crossed case instead of the table's five")
    args = parser.parse_args(argv)
    if args.mute:
        mute_run(args.mute, args.build)
        return 0
    circuits = [kit.ROOT / "circuits" / f"{name}.sp" for name in ("rx_input", "ctle1", "ctle2", "dfe_core")]
    cases = [(args.case, args.case, {})] if args.case else CASES

    rows = []
    for label, corner, overrides in cases:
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
