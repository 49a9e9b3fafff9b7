#!/usr/bin/env python3
"""Standalone deck of the converters with the clk2g load, one of them fed from a cml_div2 as in the lane."""
import argparse
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
import kit  # noqa: E402
from cmos import measure  # noqa: E402
from cmos.bench import BIT, ROOT, STRESS, differential, prbs7  # noqa: E402

PERIODS = 14
SETTLE = 2.3e-9
COLUMNS = ["clk2g", "din", "clock_in", "data_in", "sp", "sn", "tail"]
CLOCK4 = 250e-12
# The divider's operating point is its metastable state, and whether the solver reaches it
# depends on the first guess for vbn, so the deck is tried with these in turn.
GUESSES = (0.65, 0.6, 0.7)
CONVERTERS = {"xcvk": ("qdp", "qdn"), "xcvd": ("dp", "dn"), "xcvl": ("k2dp", "k2dn")}
FOLLOWERS = [(converter, follower, base, emitter)
             for converter, (plus, minus) in CONVERTERS.items()
             for follower, base, emitter in (("xq1", plus, "ep"), ("xq2", minus, "en"))]


def build(settings, guess=GUESSES[0]):
    edges = 0.3e-9 + BIT * np.arange(PERIODS)
    times, levels = [], []
    for edge in edges:
        times += [edge - 10e-12, edge + BIT / 2 - 10e-12]
        levels += [1, 0]
    lines = ["* converters with the clk2g load",
             f".include {kit.prepare(settings['run_dir'], settings)}",
             f".include {ROOT / 'circuits' / 'cml2cmos.sp'}",
             f".include {ROOT / 'circuits' / 'cmos_deser18_input.sp'}",
             f".include {ROOT / 'circuits' / 'cmos_deser18.sp'}",
             f".include {ROOT / 'circuits' / 'cmos_clkdiv.sp'}",
             f".include {ROOT / 'circuits' / 'cml_div2.sp'}",
             "vcc vcc 0 {vcc}", "vdd vdd 0 {vdd}",
             "iref vdd vbn 100u", "xmb vbn vbn 0 0 sg13_lv_nmos w=4u l=1u"]
    lines += differential("ckd", "qdp", "qdn", "vcc", times, levels, 0.0)
    lines += differential("dat", "dp", "dn", "vcc", edges + 30e-12, list(prbs7(PERIODS)), 0.0)
    vbe = 0.85 - 1.8e-3 * (settings["temp"] - 25)
    fast_edges = 0.3e-9 + CLOCK4 * np.arange(2 * PERIODS)
    fast_times, fast_levels = [], []
    for edge in fast_edges:
        fast_times += [edge - 10e-12, edge + CLOCK4 / 2 - 10e-12]
        fast_levels += [1, 0]
    lines += differential("ck4", "k4p", "k4n", "vcc", fast_times, fast_levels, vbe)
    lines += ["* the lane's clock converter: driven by a cml_div2 on a 4 GHz clock, and loaded as in the lane",
              "xdiv k4n k4p k2p k2n k2dp k2dn vbn vcc 0 cml_div2",
              f".nodeset v(vbn)={guess}",
              "xcvl k2dp k2dn clk2g_lane vbn vcc vdd 0 cml2cmos",
              "xdes0 0 clk2g_lane clk250 q00 q01 q02 q03 q04 q05 q06 q07 vdd 0 cmos_deser18",
              "xdes4 0 clk2g_lane clk250 q40 q41 q42 q43 q44 q45 q46 q47 vdd 0 cmos_deser18",
              *[f"xlane{k} 0 clk2g_lane vdd 0 cmos_deser18_input" for k in (1, 2, 3, 5, 6, 7)],
              "xclkdiv clk2g_lane clk250 clk125 vdd 0 cmos_clkdiv",
              "",
              "xcvk qdp qdn clk2g vbn vcc vdd 0 cml2cmos",
              "xcvd dp dn din vbn vcc vdd 0 cml2cmos",
              "* eight deserialiser input stages, the divider's input inverter and the wire",
              *[f"xcopy{k} 0 clk2g vdd 0 cmos_deser18_input" for k in range(8)],
              "xdvn ckb clk2g 0 0 sg13_lv_nmos w=0.7u l=0.13u",
              "xdvp ckb clk2g vdd vdd sg13_lv_pmos w=1.5u l=0.13u",
              "cwire clk2g 0 100f",
              f".tran 2p {0.3e-9 + (PERIODS - 0.5) * BIT:.4e}",
              ".control",
              "save all " + " ".join(f"@q.{c}.{q}.qnpn13g2[ic]" for c, q, _, _ in FOLLOWERS),
              "run",
              "wrdata followers.txt v(clk2g_lane) "
              + " ".join(f"@q.{c}.{q}.qnpn13g2[ic] v({b})-v({c}.{e})" for c, q, b, e in FOLLOWERS)
              + " v(xcvl.sp) v(xcvl.sn)",
              "wrdata converter.txt v(clk2g) v(din) v(qdp)-v(qdn) v(dp)-v(dn) v(xcvk.sp) v(xcvk.sn) v(xcvk.tail)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def evaluate(table, vdd):
    if table.ndim != 2 or table.shape[1] != 2 * len(COLUMNS):
        raise measure.MeasureError("unexpected columns")
    time = table[:, 0]
    wave = {name: table[:, 2 * k + 1] for k, name in enumerate(COLUMNS)}
    half = vdd / 2
    clock_in = measure.crossings(time, wave["clock_in"], 0.0, True)
    clock_out = measure.crossings(time, wave["clk2g"], half, True)
    data_in = measure.crossings(time, wave["data_in"], 0.0, True)
    data_out = measure.crossings(time, wave["din"], half, True)
    falling = measure.crossings(time, wave["clk2g"], half, False)
    changes = np.sort(np.concatenate([data_out, measure.crossings(time, wave["din"], half, False)]))
    late = time > SETTLE
    return {
        "duty": measure.duty_cycle(time, wave["clk2g"], half, SETTLE),
        "clock_delay": float(np.median([clock_out[clock_out > t][0] - t for t in clock_in[clock_in > SETTLE][:4]])),
        "data_delay": float(np.median([data_out[data_out > t][0] - t for t in data_in[data_in > SETTLE][:3]])),
        "capture": measure.capture_margins(falling[falling > SETTLE], changes[changes > SETTLE]),
        "gate": (float(min(wave["sp"][late].min(), wave["sn"][late].min())),
                 float(max(wave["sp"][late].max(), wave["sn"][late].max()))),
        "tail": float(wave["tail"][late].min()),
    }


def followers(table, vdd):
    """Lane clock duty cycle and highest gate, and each follower's lowest and mean current and lowest Vbe."""
    if table.ndim != 2 or table.shape[1] != 2 * (3 + 2 * len(FOLLOWERS)):
        raise measure.MeasureError("unexpected columns")
    time = table[:, 0]
    late = time > SETTLE
    if np.count_nonzero(late) < 10:
        raise measure.MeasureError("no samples after the settling time")
    result = {"duty": measure.duty_cycle(time, table[:, 1], vdd / 2, SETTLE), "followers": {},
              "gate": float(table[late, -3::2].max())}
    for k, (converter, follower, _, _) in enumerate(FOLLOWERS):
        current = table[late, 4 * k + 3]
        vbe = table[late, 4 * k + 5]
        if not (np.all(np.isfinite(current)) and np.all(np.isfinite(vbe))):
            raise measure.MeasureError(f"{converter}.{follower} waveform garbled")
        result["followers"][f"{converter}.{follower}"] = (float(current.min()), float(current.mean()),
                                                          float(vbe.min()))
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", required=True)
    parser.add_argument("--stress", action="store_true", help="2.625 V, 1.26 V and 105 C with the corner's devices")
    args = parser.parse_args()
    settings = kit.corner_settings(args.corner, **(STRESS if args.stress else {}))
    run_dir = pathlib.Path(args.dir).resolve()
    settings["run_dir"] = run_dir
    deck = run_dir / "converter.sp"
    run_dir.mkdir(parents=True, exist_ok=True)
    target = run_dir / "converter.txt"
    for guess in GUESSES:
        deck.write_text(build(settings, guess))
        if target.exists():
            target.unlink()
        try:
            _, cpu = kit.run_ngspice(deck, run_dir)
            break
        except RuntimeError as error:
            if "operating point" not in str(error) or guess == GUESSES[-1]:
                raise
            print(f"operating point failed with vbn guessed at {guess} V")
    result = evaluate(np.loadtxt(target), settings["vdd"])
    lane = followers(np.loadtxt(run_dir / "followers.txt"), settings["vdd"])
    where = ", 2.625 V, 1.26 V, 105 C" if args.stress else ""
    print(f"corner {args.corner}{where}, cpu {cpu:.0f} s")
    print(f"clk2g duty cycle        {result['duty'] * 100:.1f} %")
    print(f"delay, clock / data     {result['clock_delay'] * 1e12:.0f} / {result['data_delay'] * 1e12:.0f} ps")
    print(f"din setup / hold        {result['capture'][0] * 1e12:.0f} / {result['capture'][1] * 1e12:.0f} ps")
    print(f"pair gates              {result['gate'][0]:.3f} to {result['gate'][1]:.3f} V")
    print(f"pair tail, lowest       {result['tail']:.3f} V")
    print(f"clk2g duty, lane drive  {lane['duty'] * 100:.1f} %")
    print(f"pair gates, lane drive  up to {lane['gate']:.3f} V")
    print("follower      lowest / mean current    lowest Vbe")
    for name, (lowest, mean, vbe) in lane["followers"].items():
        print(f"{name:12s}  {lowest * 1e6:6.0f} / {mean * 1e6:4.0f} uA ({lowest / mean * 100:3.0f} %)"
              f"    {vbe:.3f} V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
