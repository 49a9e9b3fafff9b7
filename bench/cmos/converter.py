#!/usr/bin/env python3
"""Standalone deck of the converters with the clk2g load, one of them fed from a cml_div2 as in the lane."""
import argparse
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
import kit  # noqa: E402
from cmos import measure  # noqa: E402
from cmos.bench import BIT, EDGE, LV_LIMIT, ROOT, STRESS, SWING, lv_devices, prbs7  # noqa: E402
from lanebase import exact, pacing_lines  # noqa: E402

PERIODS = 14
SETTLE = 2.3e-9
CLOCK4 = 250e-12
# CML loads of the stages that drive the converters in the lane: cml_div2 and cml_demux12
CLOCK_SOURCE_OHMS = 375
DATA_SOURCE_OHMS = 600
# The divider's operating point is its metastable state, and whether the solver reaches it
# depends on the first guess for vbn, so the deck is tried with these in turn.
GUESSES = (0.65, 0.6, 0.7)
# power-up from zero as the lane does it: supplies ramped under uic, gear, sources static
# until the stimulus starts at POWER_UP
POWER_UP = 200e-9
RAMP = 1e-9
PACING = (62e9, 86e9)
CONVERTERS = {"xcvk": ("qdp", "qdn"), "xcvd": ("dp", "dn"), "xcvl": ("k2dp", "k2dn")}
# per converter: both gates, the tail and both pair drains
INNER = ("sp", "sn", "tail", "a", "b")
COLUMNS = ["clk2g", "din", "clock_in", "data_in", "clk2g_lane",
           "ivcck", "ivddk", "ivccd", "ivddd"] + [f"{c}.{n}" for c in CONVERTERS for n in INNER]


def followers(cell):
    """npn13G2 instances of a converter file: (name, collector, base, emitter)."""
    found = []
    for line in pathlib.Path(cell).read_text().splitlines():
        words = line.split("$")[0].split()
        if len(words) > 5 and words[5] == "npn13G2":
            found.append((words[0], words[1], words[2], words[3]))
    return found


def port_node(converter, node):
    """A converter node as the deck names it: its inputs by their nets, the rest inside it."""
    ports = dict(zip(("inp", "inn"), CONVERTERS[converter]))
    if node in ("vcc", "vss", "vdd"):
        return {"vcc": "vcc", "vss": "0", "vdd": "vdd"}[node]
    return ports.get(node, f"{converter}.{node}")


def follower_vectors(cell):
    """Collector current and Vbe of each follower of each converter, as ngspice vectors."""
    vectors = []
    for converter in CONVERTERS:
        for name, _, base, emitter in followers(cell):
            vectors.append((f"{converter}.{name}", f"@q.{converter}.{name}.qnpn13g2[ic]",
                            port_node(converter, base), port_node(converter, emitter)))
    return vectors


def clock_levels(edges, period):
    times, levels = [], []
    for edge in edges:
        times += [edge - EDGE / 2, edge + period / 2 - EDGE / 2]
        levels += [1, 0]
    return times, levels


def balanced_pwl(times, levels, high, low, balanced=True):
    """Piecewise-linear text that starts halfway between the levels and reaches levels[0] at times[0].

    The converter's gates settle to their input's mean through a 3 ns time constant, so a
    source that started at one level would leave them an offset that decays through the run.
    """
    value = {1: high, 0: low}
    first = (high + low) / 2 if balanced else value[levels[0]]
    points = [(0.0, first), (times[0], first), (times[0] + EDGE, value[levels[0]])]
    current = levels[0]
    for when, level in zip(times[1:], levels[1:]):
        if level != current:
            points += [(when, value[current]), (when + EDGE, value[level])]
            current = level
    return "pwl(" + " ".join(f"{exact(t)} {v:.4f}" for t, v in points) + ")"


def source(name, plus, minus, anchor, times, levels, offset, ohms, balanced=True):
    """Two sources hung from the anchor rail, SWING a side below offset, behind ohms each.

    Unbalanced, they hold their first levels from time zero: the divider powers up with
    its clock static at one state, as in the lane.
    """
    high, low = -offset, -offset - SWING
    return [f"v{name}p {name}pa {anchor} {balanced_pwl(times, levels, high, low, balanced)}",
            f"v{name}n {name}na {anchor} {balanced_pwl(times, [1 - b for b in levels], high, low, balanced)}",
            f"r{name}p {name}pa {plus} {ohms}",
            f"r{name}n {name}na {minus} {ohms}"]


def build(settings, cell, guess=GUESSES[0], power_up=False, stress_nodes=()):
    start = POWER_UP if power_up else 0.0
    edges = start + 0.3e-9 + BIT * np.arange(PERIODS)
    stop = start + 0.3e-9 + (PERIODS - 0.5) * BIT
    times, levels = clock_levels(edges, BIT)
    vbe = 0.85 - 1.8e-3 * (settings["temp"] - 25)
    fast_times, fast_levels = clock_levels(start + 0.3e-9 + CLOCK4 * np.arange(2 * PERIODS), CLOCK4)
    rails = (("vcc", "vcc"), ("vdd", "vdd"), ("vcck", "vcc"), ("vddk", "vdd"), ("vccd", "vcc"), ("vddd", "vdd"))
    if power_up:
        supplies = [f"v{node} {node} 0 pwl(0 0 {RAMP:.3g} {{{value}}})" for node, value in rails]
        supplies.append(f"iref vdd vbn pwl(0 0 {RAMP:.3g} 100u)")
    else:
        supplies = [f"v{node} {node} 0 {{{value}}}" for node, value in rails]
        supplies.append("iref vdd vbn 100u")
    lines = ["* converters with the clk2g load",
             f".include {kit.prepare(settings['run_dir'], settings)}",
             f".include {cell}",
             f".include {ROOT / 'circuits' / 'cmos_deser18_input.sp'}",
             f".include {ROOT / 'circuits' / 'cmos_deser18.sp'}",
             f".include {ROOT / 'circuits' / 'cmos_clkdiv.sp'}",
             f".include {ROOT / 'circuits' / 'cml_div2.sp'}",
             *supplies,
             "xmb vbn vbn 0 0 sg13_lv_nmos w=4u l=1u"]
    lines += source("ckd", "qdp", "qdn", "vcc", times, levels, 0.0, CLOCK_SOURCE_OHMS)
    lines += source("dat", "dp", "dn", "vcc", edges + 30e-12, list(prbs7(PERIODS)), 0.0, DATA_SOURCE_OHMS)
    lines += source("ck4", "k4p", "k4n", "vcc", fast_times, fast_levels, vbe, 50, balanced=not power_up)
    lines += ["* the lane's clock converter: driven by a cml_div2 on a 4 GHz clock, and loaded as in the lane",
              "xdiv k4n k4p k2p k2n k2dp k2dn vbn vcc 0 cml_div2",
              *([] if power_up else [f".nodeset v(vbn)={guess}"]),
              "xcvl k2dp k2dn clk2g_lane vbn vcc vdd 0 cml2cmos",
              "xdes0 0 clk2g_lane clk250 q00 q01 q02 q03 q04 q05 q06 q07 vdd 0 cmos_deser18",
              "xdes4 0 clk2g_lane clk250 q40 q41 q42 q43 q44 q45 q46 q47 vdd 0 cmos_deser18",
              *[f"xlane{k} 0 clk2g_lane vdd 0 cmos_deser18_input" for k in (1, 2, 3, 5, 6, 7)],
              "xclkdiv clk2g_lane clk250 clk125 vdd 0 cmos_clkdiv",
              "",
              "* clock and data converters on their own supplies, so that their currents can be read",
              "xcvk qdp qdn clk2g vbn vcck vddk 0 cml2cmos",
              "xcvd dp dn din vbn vccd vddd 0 cml2cmos",
              "* eight deserialiser input stages, the divider's input inverter and the wire",
              *[f"xcopy{k} 0 clk2g vdd 0 cmos_deser18_input" for k in range(8)],
              "xdvn ckb clk2g 0 0 sg13_lv_nmos w=0.7u l=0.13u",
              "xdvp ckb clk2g vdd vdd sg13_lv_pmos w=1.5u l=0.13u",
              "cwire clk2g 0 100f"]
    if power_up:
        lines += [pacing_lines([(start, stop)], PACING), ".option method=gear maxord=2"]
        command = f"tran 1n {exact(stop)} 0 {RAMP:.3g} uic"
    else:
        command = f"tran 2p {exact(stop)}"
    tracked = follower_vectors(cell)
    vectors = (["v(clk2g)", "v(din)", "v(qdp)-v(qdn)", "v(dp)-v(dn)", "v(clk2g_lane)",
                "i(vvcck)", "i(vvddk)", "i(vvccd)", "i(vvddd)"]
               + [f"v({c}.{n})" for c in CONVERTERS for n in INNER])
    lines += [".control",
              "save v(clk2g) v(din) v(qdp) v(qdn) v(dp) v(dn) v(clk2g_lane) vvcck#branch vvddk#branch"
              " vvccd#branch vvddd#branch " + " ".join(f"v({c}.{n})" for c in CONVERTERS for n in INNER)
              + "".join(f" {current} v({base}) v({emitter})" for _, current, base, emitter in tracked)
              + "".join(f" v({node})" for node in stress_nodes),
              command,
              "wrdata converter.txt " + " ".join(vectors)]
    if stress_nodes:
        lines.append("wrdata stress.txt " + " ".join(f"v({node})" for node in stress_nodes))
    if tracked:
        lines.append("wrdata followers.txt " + " ".join(f"{current} v({base})-v({emitter})"
                                                    for _, current, base, emitter in tracked))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", start


def converter_devices(deck):
    """Terminal nodes of every sg13_lv device of the three converters in the deck."""
    return {name: nodes for name, nodes in lv_devices(deck).items() if name.split(".")[0] in CONVERTERS}


def table_columns(table, count):
    if table.ndim != 2 or table.shape[1] != 2 * count:
        raise measure.MeasureError("unexpected columns")
    return table[:, 0], [table[:, 2 * k + 1] for k in range(count)]


def evaluate(table, vdd, start=0.0):
    """Duty cycles, delays, capture margins, gate levels, headroom and supply currents."""
    time, columns = table_columns(table, len(COLUMNS))
    time = time - start
    wave = dict(zip(COLUMNS, columns))
    late = time > SETTLE
    if np.count_nonzero(late) < 10:
        raise measure.MeasureError("no samples after the settling time")
    for name, values in wave.items():
        if not np.all(np.isfinite(values[late])):
            raise measure.MeasureError(f"{name} waveform garbled")
    half = vdd / 2
    clock_in = measure.crossings(time, wave["clock_in"], 0.0, True)
    clock_out = measure.crossings(time, wave["clk2g"], half, True)
    data_in = measure.crossings(time, wave["data_in"], 0.0, True)
    data_out = measure.crossings(time, wave["din"], half, True)
    falling = measure.crossings(time, wave["clk2g"], half, False)
    changes = np.sort(np.concatenate([data_out, measure.crossings(time, wave["din"], half, False)]))
    gates = [wave[f"{c}.{n}"][late] for c in ("xcvk", "xcvd") for n in ("sp", "sn")]
    lane_gates = [wave[f"xcvl.{n}"][late] for n in ("sp", "sn")]
    # the mirror's diode side: the pair's drain that does not swing
    headroom = [wave[f"{c}.a"][late] - wave[f"{c}.tail"][late] for c in CONVERTERS]
    return {
        "duty": measure.duty_cycle(time, wave["clk2g"], half, SETTLE),
        "lane_duty": measure.duty_cycle(time, wave["clk2g_lane"], half, SETTLE),
        "clock_delay": float(np.median([clock_out[clock_out > t][0] - t for t in clock_in[clock_in > SETTLE][:4]])),
        "data_delay": float(np.median([data_out[data_out > t][0] - t for t in data_in[data_in > SETTLE][:3]])),
        "capture": measure.capture_margins(falling[falling > SETTLE], changes[changes > SETTLE]),
        "gate": (float(min(g.min() for g in gates)), float(max(g.max() for g in gates))),
        "lane_gate": (float(min(g.min() for g in lane_gates)), float(max(g.max() for g in lane_gates))),
        "tail": float(min(wave[f"{c}.tail"][late].min() for c in CONVERTERS)),
        "pair_vds": float(min(h.min() for h in headroom)),
        "current_clock": (float(-wave["ivcck"][late].mean()), float(-wave["ivddk"][late].mean())),
        "current_data": (float(-wave["ivccd"][late].mean()), float(-wave["ivddd"][late].mean())),
    }


def follower_figures(table, names, start=0.0, settle=SETTLE):
    """Each follower's lowest and mean collector current and lowest Vbe after settle."""
    time, columns = table_columns(table, 2 * len(names))
    time = time - start
    late = time > settle
    if np.count_nonzero(late) < 10:
        raise measure.MeasureError("no samples after the settling time")
    result = {}
    for k, name in enumerate(names):
        current, vbe = columns[2 * k][late], columns[2 * k + 1][late]
        if not (np.all(np.isfinite(current)) and np.all(np.isfinite(vbe))):
            raise measure.MeasureError(f"{name} waveform garbled")
        result[name] = (float(current.min()), float(current.mean()), float(vbe.min()))
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", required=True)
    parser.add_argument("--stress", action="store_true", help="2.625 V, 1.26 V and 105 C with the corner's devices")
    parser.add_argument("--vcc", type=float, help="vcc in place of the corner's")
    parser.add_argument("--vdd", type=float, help="vdd in place of the corner's")
    parser.add_argument("--power-up", action="store_true",
                        help="start from zero supplies under uic with gear, as the lane does, instead of Newton")
    parser.add_argument("--cell", default=str(ROOT / "circuits" / "cml2cmos.sp"),
                        help="another version of the converter, for a comparison")
    args = parser.parse_args()
    moved = dict(STRESS) if args.stress else {}
    moved.update({key: value for key, value in (("vcc", args.vcc), ("vdd", args.vdd)) if value is not None})
    settings = kit.corner_settings(args.corner, **moved)
    run_dir = pathlib.Path(args.dir).resolve()
    settings["run_dir"] = run_dir
    cell = pathlib.Path(args.cell).resolve()
    deck = run_dir / "converter.sp"
    run_dir.mkdir(parents=True, exist_ok=True)
    targets = [run_dir / "converter.txt", run_dir / "followers.txt", run_dir / "stress.txt"]
    devices, stress_nodes = {}, ()
    if args.stress:
        devices = converter_devices(build(settings, cell)[0])
        stress_nodes = sorted({node for nodes in devices.values() for node in nodes if node != "0"})
    for guess in (GUESSES[:1] if args.power_up else GUESSES):
        text, start = build(settings, cell, guess, args.power_up, stress_nodes)
        deck.write_text(text)
        for target in targets:
            if target.exists():
                target.unlink()
        try:
            _, cpu = kit.run_ngspice(deck, run_dir)
            break
        except RuntimeError as error:
            if args.power_up or "operating point" not in str(error) or guess == GUESSES[-1]:
                raise
            print(f"operating point failed with vbn guessed at {guess} V")
    result = evaluate(np.loadtxt(targets[0]), settings["vdd"], start)
    tracked = follower_vectors(cell)
    start_text = "power-up from zero" if args.power_up else "Newton operating point"
    print(f"corner {args.corner}, {settings['process']} devices, {settings['temp']} C, vcc {settings['vcc']} V, "
          f"vdd {settings['vdd']} V, {start_text}, cpu {cpu:.0f} s")
    print(f"clk2g duty cycle        {result['duty'] * 100:.1f} %")
    print(f"delay, clock / data     {result['clock_delay'] * 1e12:.0f} / {result['data_delay'] * 1e12:.0f} ps")
    print(f"din setup / hold        {result['capture'][0] * 1e12:.0f} / {result['capture'][1] * 1e12:.0f} ps")
    print(f"pair gates              {result['gate'][0]:.3f} to {result['gate'][1]:.3f} V")
    print(f"pair tail, lowest       {result['tail']:.3f} V")
    print(f"pair diode side Vds, lowest  {result['pair_vds']:.3f} V")
    print(f"clk2g duty, lane drive  {result['lane_duty'] * 100:.1f} %")
    print(f"pair gates, lane drive  {result['lane_gate'][0]:.3f} to {result['lane_gate'][1]:.3f} V")
    for label, key in (("clock", "current_clock"), ("data", "current_data")):
        vcc_current, vdd_current = result[key]
        print(f"supply current, {label:5s}  vcc {vcc_current * 1e3:.3f} mA, vdd {vdd_current * 1e3:.3f} mA")
    failed = 0
    if args.stress:
        table = np.loadtxt(targets[2])
        _, columns = table_columns(table, len(stress_nodes))
        volts, device = measure.terminal_stress(devices, dict(zip(stress_nodes, columns)))
        print(f"largest sg13_lv terminal voltage  {volts:.3f} V ({device}, {len(devices)} devices)")
        if volts > LV_LIMIT:
            print(f"FAIL: sg13_lv terminal voltage over {LV_LIMIT} V")
            failed = 1
    if not tracked:
        print("followers               none in the converter")
        return failed
    # the whole power-up counts for the followers: that is where the lane stopped
    figures = follower_figures(np.loadtxt(targets[1]), [name for name, _, _, _ in tracked],
                               0.0, 2 * RAMP if args.power_up else SETTLE)
    print("follower      lowest / mean current    lowest Vbe")
    for name, (lowest, mean, vbe) in figures.items():
        print(f"{name:12s}  {lowest * 1e6:6.0f} / {mean * 1e6:4.0f} uA ({lowest / mean * 100:3.0f} %)"
              f"    {vbe:.3f} V")
    return failed


if __name__ == "__main__":
    sys.exit(main())
