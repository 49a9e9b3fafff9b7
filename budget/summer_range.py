#!/usr/bin/env python3
"""Linear range of the DFE summer: DC transfer of dfe_core's phase-0 summer and its 10% compression level."""
import argparse
import json
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
if str(ROOT / "bench") not in sys.path:
    sys.path.insert(0, str(ROOT / "bench"))

import kit  # noqa: E402

COMPRESSION = 0.10
SWEEP_V = 0.8
SWEEP_STEP = 2e-3
# CTLE2's output common mode: 83 ohm loads at 3 mA a side
INPUT_DROP = 0.25
# taps at code zero keep a trickle so that their emitter nodes stay defined
TRICKLE = 0.5e-6


class RangeError(RuntimeError):
    pass


def deck_text(header, circuits, settings):
    vcc = settings["vcc"]
    clock_cm = vcc - 0.15 - (0.89 - 1.6e-3 * (settings["temp"] - 25))
    lines = [
        "dfe_core summer, dc transfer for its linear range",
        f".include {header}",
        *(f".include {path}" for path in circuits),
        "vcc vcc 0 {vcc}",
        "ibn vcc vbn 100u",
        "xmbn vbn vbn 0 0 sg13_lv_nmos w=4u l=1u",
        "ibnh vcc vbnh 100u",
        "xmbnh vbnh vbnh 0 0 sg13_hv_nmos w=8u l=1u",
        "",
        "* static clock, L1 of phase 1 transparent",
        f"vckp ck0p 0 {clock_cm + 0.15:.4f}",
        f"vckn ck0n 0 {clock_cm - 0.15:.4f}",
        "vmute mute_h 0 0",
        "",
        "* input about CTLE2's output common mode",
        "vdiff vd 0 0",
        f"vcm cm 0 {vcc - INPUT_DROP:.4f}",
        "einp inp cm vd 0 0.5",
        "einn inn cm vd 0 -0.5",
        "",
        "* retimer outputs held at a one",
        *(f"v{name}p {name}p 0 {{vcc}}\nv{name}n {name}n 0 {{vcc-0.3}}"
          for name in ("l2_0", "l2_1", "l3_0", "l3_1")),
        "xdfe inp inn mute_h ck0p ck0n s0p s0n s1p s1n d0p d0n d1p d1n",
        "+ l2_0p l2_0n l2_1p l2_1n l3_0p l3_0n l3_1p l3_1n",
        "+ t1_0p t1_0n t1_1p t1_1n t2_0p t2_0n t2_1p t2_1n t3_0p t3_0n t3_1p t3_1n",
        "+ tr0p tr0n tr1p tr1n vbn vbnh vcc 0 dfe_core",
        "",
        "* DAC outputs at code zero",
        *(f"i{node} {node} 0 {TRICKLE:g}" for node in
          ("t1_0p", "t1_0n", "t1_1p", "t1_1n", "t2_0p", "t2_0n", "t2_1p", "t2_1n",
           "t3_0p", "t3_0n", "t3_1p", "t3_1n", "tr0p", "tr0n", "tr1p", "tr1n")),
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        f"dc vdiff {-SWEEP_V} {SWEEP_V} {SWEEP_STEP}",
        "let vin = v(vd)",
        "let vout = v(s0p)-v(s0n)",
        "wrdata summer_dc vin vout",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_sweep(path):
    path = pathlib.Path(path)
    if not path.exists():
        raise RangeError(f"{path}: missing")
    with open(path) as handle:
        names = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise RangeError(f"{path}: unreadable data") from error
    if names[1:] != ["vin", "vout"] or data.shape[0] < 20 or data.shape[1] != 3:
        raise RangeError(f"{path}: expected a sweep, vin and vout, got {names} {data.shape}")
    if not np.all(np.isfinite(data)):
        raise RangeError(f"{path}: non-finite values")
    return data[:, 1], data[:, 2]


def small_signal_gain(vin, vout, span=0.01):
    vin, vout = np.asarray(vin, float), np.asarray(vout, float)
    middle = np.abs(vin) <= span
    if np.count_nonzero(middle) < 3:
        raise RangeError("too few points about zero for the small-signal gain")
    return float(np.polyfit(vin[middle], vout[middle], 1)[0])


def compression_level(vin, vout, compression=COMPRESSION):
    """Smallest |input| where output over its linear extrapolation falls to 1 - compression.

    Both polarities are searched from zero outward and the smaller level is returned,
    so an asymmetric stage is judged by its worse side.
    """
    vin, vout = np.asarray(vin, float), np.asarray(vout, float)
    if vin.shape != vout.shape or vin.ndim != 1 or np.any(np.diff(vin) <= 0):
        raise RangeError("need one rising input sweep and its output")
    gain = small_signal_gain(vin, vout)
    if abs(gain) < 1e-3:
        raise RangeError("no gain about zero")
    target = 1 - compression
    levels = []
    for side in (1, -1):
        keep = side * vin > 1e-3
        x = side * vin[keep]
        ratio = vout[keep] / (gain * vin[keep])
        order = np.argsort(x)
        x, ratio = x[order], ratio[order]
        below = np.nonzero(ratio < target)[0]
        if below.size == 0:
            raise RangeError(f"no {compression:.0%} compression on the "
                             f"{'positive' if side > 0 else 'negative'} side within {x[-1]:.3f} V")
        k = below[0]
        if k == 0:
            raise RangeError("compressed already at the first point")
        levels.append(float(np.interp(target, [ratio[k], ratio[k - 1]], [x[k], x[k - 1]])))
    return min(levels), gain


def ratio_at(vin, vout, level):
    """Output over its linear extrapolation at +-level, the worse of the two."""
    gain = small_signal_gain(vin, vout)
    return min(float(np.interp(side * level, vin, vout)) / (gain * side * level) for side in (1, -1))


def measure(corner, build):
    run_dir = pathlib.Path(build) / f"summer_range_{corner}"
    settings = kit.corner_settings(corner)
    header = kit.prepare(run_dir, settings)
    stale = run_dir / "summer_dc"
    if stale.exists():
        stale.unlink()
    deck = run_dir / "summer_range.sp"
    deck.write_text(deck_text(header, [kit.ROOT / "circuits" / "dfe_core.sp"], settings))
    kit.run_ngspice(deck, run_dir)
    vin, vout = read_sweep(run_dir / "summer_dc")
    level, gain = compression_level(vin, vout)
    result = {"corner": corner, "source": "schematic, make summer-range",
              "small_signal_gain": round(gain, 4), "compression_10pct_mv": round(level * 1e3, 1)}
    (pathlib.Path(build) / f"summer_range_{corner}.json").write_text(json.dumps(result, indent=2) + "\n")
    return result, (vin, vout)


def level_table(build, budget_dir, corners):
    """Rows of the chosen codes' largest summer input level against the summer's 10% level."""
    rows = []
    for corner in corners:
        paths = [pathlib.Path(build) / f"summer_range_{corner}.json",
                 pathlib.Path(budget_dir) / f"codes_{corner}.json"]
        for path in paths:
            if not path.exists():
                raise RangeError(f"{path}: missing; run make summer-range and make budget at {corner}")
        summer, codes = (json.loads(path.read_text()) for path in paths)
        limit = summer["compression_10pct_mv"]
        rows.append({"corner": corner, "codes": f"{codes['ctle1']}, {codes['ctle2']}",
                     "h0_mv": codes["h0_mv"], "level_mv": codes["largest_level_mv"],
                     "bound_mv": codes["level_bound_mv"], "limit_mv": limit,
                     "fraction": codes["largest_level_mv"] / limit,
                     "inside": codes["largest_level_mv"] <= limit})
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--build", default=str(ROOT / "build" / "frontend"))
    parser.add_argument("--table", nargs="*", metavar="CORNER",
                        help="print the level table from earlier runs instead of simulating")
    parser.add_argument("--budget", default=str(ROOT / "build" / "budget"))
    args = parser.parse_args(argv)
    if args.table is not None:
        rows = level_table(args.build, args.budget, args.table or ["tt", "slow", "fast"])
        print("| Corner | CTLE codes | h0 | Largest PRBS7 level | Any-data bound | Summer 10% compression | Level over compression |")
        print("|---|---|---|---|---|---|---|")
        for row in rows:
            print(f"| {row['corner']} | {row['codes']} | {row['h0_mv']:.1f} mV | {row['level_mv']:.1f} mV | "
                  f"{row['bound_mv']:.1f} mV | {row['limit_mv']:.1f} mV | {row['fraction']:.2f} |")
        outside = [row["corner"] for row in rows if not row["inside"]]
        if outside:
            print(f"outside the linear range at {', '.join(outside)}")
            return 1
        return 0
    result, _ = measure(args.corner, args.build)
    print(f"corner {args.corner}: summer gain {result['small_signal_gain']:.3f}, "
          f"10% compression at {result['compression_10pct_mv']:.1f} mV differential (schematic)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
