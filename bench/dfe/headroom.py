"""Headroom of the CTLE1, CTLE2, summer and L1 chain through a run of 31 ones at full input."""
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import core_bench  # noqa: E402
import dfebench  # noqa: E402
import dfemeasure  # noqa: E402

ROOT = dfebench.ROOT
UI = core_bench.UI
# 700 mVppd at CTLE1 needs 1.4 Vppd at the source behind 50 ohm a side
SOURCE_AMPLITUDE = 1.4
BITS = [0] * 4 + [1] * 31 + [0] * 4
TAPS = {
    "half": {"h1": 31, "h2": 31, "h3": 30},
    "full": {"h1": 63, "h2": 63, "h3": 63},
}
POINTS = [(2.375, -40, "half"), (2.625, -40, "half"), (2.625, 105, "half"),
          (2.375, 105, "full"), (2.375, -40, "full")]
VCE_MAX = 1.5
VCE_MIN = 0.3
TAIL_MIN = 0.3
LV_MAX = 1.32
# internal base-collector junction of a conducting HBT: no forward bias at any point
VBC_MAX = 0.0
# L1 track and hold devices, judged on their internal Vbc
L1_PAIRS = [f"xdfe.xql{phase}{device}" for phase in "01" for device in "abcd"]
# the model card's own range: collector current under 3 mA a stripe
IC_PER_STRIPE = 3e-3
# a device conducts while its Vbe is within 0.1 V of a 1 mA stripe (above about 2% of 1 mA)
CONDUCTING_MARGIN = 0.1
# the first two clock periods settle the bench from its operating point and are not judged
JUDGED_FROM = 2 * dfebench.CLOCK_PERIOD

# instance in the bench, its cell, and the bench nets on its ports
INSTANCES = {
    "xctle1": ("ctle1", "pad_p pad_n c1p c1n 0 0 0 vbn vbnh 0 vcc 0"),
    "xctle2": ("ctle2", "c1p c1n inp inn 0 0 0 vbn vbnh 0 vcc 0"),
    "xdfe": ("dfe_core", "inp inn mute_h ck0p ck0n s0p s0n s1p s1n d0p d0n d1p d1n l2_0p l2_0n l2_1p "
             "l2_1n l3_0p l3_0n l3_1p l3_1n t1_0p t1_0n t1_1p t1_1n t2_0p t2_0n t2_1p t2_1n t3_0p t3_0n "
             "t3_1p t3_1n tr0p tr0n tr1p tr1n vbn vbnh vcc 0"),
    "xerr": ("err_latch", "s0p s0n ck0n ck0p ep en thp thn trep tren vbn vbnh vcc 0"),
    "xl2_0": ("cml_latch", "d0p d0n ck0p ck0n l2_0p l2_0n vbn vcc 0"),
}


def parse_cell(text):
    """Ports and kit-device instances of a one-subcircuit file: (name, model, nodes)."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    ports, devices = None, []
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            ports = words[2:]
        elif words[0].lower().startswith("x"):
            plain = [word for word in words[1:] if "=" not in word]
            devices.append((words[0].lower(), plain[-1], plain[:-1]))
    if ports is None:
        raise dfemeasure.MeasurementError("no .subckt line")
    return ports, devices


def node_vector(instance, ports, nets, node):
    if node in ports:
        net = nets[ports.index(node)]
        return None if net == "0" else f"v({net})"
    return f"v({instance}.{node})".lower()


def voltage(raw, name):
    if name is None:
        return 0.0
    if name not in raw:
        raise dfemeasure.MeasurementError(f"{name} is not in the simulation output")
    return raw[name]


def stripes(text):
    """Nx of every npn13G2 instance of a cell, by lower-case instance name."""
    result = {}
    joined = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            joined.append(line)
    for line in joined:
        words = line.split()
        if words[0].lower().startswith("x") and any(word.lower() == "npn13g2" for word in words):
            size = [word.split("=")[1] for word in words if word.lower().startswith("nx=")]
            result[words[0].lower()] = int(size[0]) if size else 1
    return result


def internal_vector(raw, label, node):
    """Internal VBIC node of an HBT (collci), as ngspice names it."""
    for name in (f"v({label}.qnpn13g2#{node})", f"v(q.{label}.qnpn13g2#{node})"):
        if name in raw:
            return raw[name]
    raise dfemeasure.MeasurementError(f"internal node {node} of {label} is not in the simulation output")


def collector_current(raw, label):
    name = f"i(@q.{label}.qnpn13g2[ic])"
    if name not in raw:
        raise dfemeasure.MeasurementError(f"{name} is not in the simulation output")
    return raw[name]


def hbt_labels():
    labels = []
    for instance, (cell, _) in INSTANCES.items():
        _, devices = parse_cell((ROOT / "circuits" / f"{cell}.sp").read_text())
        labels += [f"{instance}.{name}" for name, model, _ in devices if model.lower().startswith("npn13g2")]
    return labels


def check(raw, temp):
    """Extremes of every HBT, tail and sg13_lv device of the listed instances.

    An HBT row is (highest Vce, lowest Vce while conducting, highest internal Vbc while
    conducting, highest collector current over its stripes' rating).
    """
    judged = raw["time"] >= JUDGED_FROM
    if not judged.any():
        raise dfemeasure.MeasurementError("record ends before the judged window")
    raw = {name: values[judged] for name, values in raw.items()}
    ones = np.ones_like(raw["time"])
    hbt, tails, lv_terminal = {}, {}, {}
    for instance, (cell, net_text) in INSTANCES.items():
        text = (ROOT / "circuits" / f"{cell}.sp").read_text()
        ports, devices = parse_cell(text)
        sizes = stripes(text)
        nets = net_text.split()
        if len(nets) != len(ports):
            raise dfemeasure.MeasurementError(f"{instance}: {len(nets)} nets for {len(ports)} ports")
        for name, model, nodes in devices:
            volts = [voltage(raw, node_vector(instance, ports, nets, node)) for node in nodes]
            label = f"{instance}.{name}"
            if model.lower().startswith("npn13g2"):
                vce = np.asarray(volts[0] - volts[2]) * ones
                vbe = np.asarray(volts[1] - volts[2]) * ones
                # the lowest Vce and the Vbc count only while the device conducts
                conducting = vbe > dfebench.vbe(temp) - CONDUCTING_MARGIN
                if conducting.any():
                    # base terminal to the internal collector: ngspice keeps collCI but no inner base
                    # node, and the base drop (Ib times rb, a few mV) only makes the true value lower
                    vbc = np.asarray(volts[1]) - internal_vector(raw, label, "collci")
                    lowest = float(np.min(vce[conducting]))
                    highest_vbc = float(np.max(vbc[conducting]))
                else:
                    lowest, highest_vbc = None, None
                current = float(np.max(collector_current(raw, label))) / (IC_PER_STRIPE * sizes[name])
                hbt[label] = (float(np.max(vce)), lowest, highest_vbc, current)
            elif model.lower().startswith("sg13_"):
                gate = nodes[1]
                if gate in ("vbn", "vbnh"):
                    tails[label] = float(np.min(np.asarray(volts[0] - volts[2]) * ones))
                if model.lower().startswith("sg13_lv"):
                    largest = 0.0
                    for first in range(4):
                        for second in range(first + 1, 4):
                            largest = max(largest, float(np.max(np.abs(np.asarray(volts[first] - volts[second])))))
                    lv_terminal[label] = largest
    if not hbt or not tails:
        raise dfemeasure.MeasurementError("no devices found to check")
    return hbt, tails, lv_terminal


def run_point(vcc, temp, codes, out_dir, power_up=False):
    settings = dfebench.kit.corner_settings("tt", temp=temp, vcc=vcc)
    run_dir = pathlib.Path(out_dir) / f"headroom_{vcc:g}V_{temp:g}C_{codes}"
    header = dfebench.prepare(run_dir, settings)
    currents = [f"@q.{label}.qnpn13g2[ic]" for label in hbt_labels()]
    text = core_bench.deck(settings, header, BITS, SOURCE_AMPLITUDE, TAPS[codes], raw_name="headroom.raw",
                           step=0.5e-12, front_end=True, save_all=True, extra_save=currents,
                           clock_buffer=True)
    raw, cpu = dfebench.simulate(text, run_dir, "headroom", "headroom.raw", power_up)
    return check(raw, temp), cpu


def summary(vcc, temp, result):
    """Worst of each figure at one point, and every device past a limit. Floors hold at every point."""
    hbt, tails, lv_terminal = result
    conducting = {name: value for name, value in hbt.items() if value[1] is not None}
    high_name, high = dfemeasure.worst({name: value[0] for name, value in hbt.items()}, largest=True)
    low_name, low = dfemeasure.worst({name: value[1] for name, value in conducting.items()}, largest=False)
    vbc_name, vbc = dfemeasure.worst({name: value[2] for name, value in conducting.items()}, largest=True)
    ic_name, ic = dfemeasure.worst({name: value[3] for name, value in hbt.items()}, largest=True)
    tail_name, tail = dfemeasure.worst(tails, largest=False)
    lv_name, lv = dfemeasure.worst(lv_terminal, largest=True)
    failures = []
    for name, (vce_max, vce_min, vbc_max, ic_ratio) in sorted(hbt.items()):
        if vce_max > VCE_MAX:
            failures.append(f"{name} Vce {vce_max:.3f} V above {VCE_MAX} V")
        if vce_min is not None and vce_min < VCE_MIN:
            failures.append(f"{name} Vce {vce_min:.3f} V under {VCE_MIN} V")
        if ic_ratio > 1:
            failures.append(f"{name} Ic {ic_ratio:.2f} of its stripes' 3 mA")
    for name, value in sorted(tails.items()):
        if value < TAIL_MIN:
            failures.append(f"{name} tail {value:.3f} V under {TAIL_MIN} V")
    for name, value in sorted(lv_terminal.items()):
        if value > LV_MAX:
            failures.append(f"{name} {value:.3f} V above {LV_MAX} V")
    for name, value in sorted(conducting.items()):
        if name in L1_PAIRS and value[2] > VBC_MAX:
            failures.append(f"{name} internal Vbc {value[2]:+.3f} V above {VBC_MAX} V")
    return {"vcc": vcc, "temp": temp, "vce_max": (high, high_name), "vce_min": (low, low_name),
            "vbc_max": (vbc, vbc_name), "ic_max": (ic, ic_name),
            "tail_min": (tail, tail_name), "lv_max": (lv, lv_name), "failures": failures}


def point_label(vcc, temp, codes):
    return f"{vcc} V, {temp} C, {codes}"


def write_report(rows, results, path, cpu):
    lines = [
        "# Headroom of the CTLE, summer and L1 chain",
        "",
        "This page is generated by `bench/dfe/headroom.py` (`make headroom`); edit the bench, not the page.",
        "",
        "The chain is rx_input, CTLE1 and CTLE2 at code 0, the DFE core with L2 0 and the error",
        "latch as loads, the clock through the lane's clk_buffer, driven with 4 zeros, 31 ones and",
        "4 zeros at 16 Gb/s and 700 mVppd at the CTLE1 input. The taps come from the lane's idac",
        "cells at half scale (codes 31, 31 and 30: h1 0.50 mA, h2 0.25 mA, h3 0.15 mA) or full scale",
        "(63 codes: 1.01, 0.50 and 0.32 mA), with dLev and the trims at code 0.",
        "Each point is the typical process with the stated supply and temperature, on schematic",
        f"(run folders `build/dfe/headroom_*`, {cpu:.0f} CPU seconds in all).",
        "",
        f"Limits at every point: Vce at most {VCE_MAX} V, at least {VCE_MIN} V on every conducting HBT,",
        f"every tail at least {TAIL_MIN} V, no sg13_lv device over {LV_MAX} V between two terminals,",
        "and no HBT over 3 mA a stripe. The internal base-collector voltage (base terminal to the VBIC node collCI)",
        f"of the L1 track and hold pairs must stay at or below {VBC_MAX:.1f} V while they conduct; it is",
        "listed for every other HBT too. A device conducts while its Vbe is within "
        f"{CONDUCTING_MARGIN} V of a 1 mA stripe, so the",
        "off side of a tap pair, whose DAC sinks only its keep-alive current, is left out. The first "
        f"{JUDGED_FROM * 1e12:.0f} ps",
        "of the stimulus, where the bench settles after its power-up, are not judged.",
        "",
        "| Point | Highest Vce | Lowest Vce | Highest internal Vbc | Highest Ic per rating | Lowest tail Vds | Largest sg13_lv voltage | Result |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        result = "pass" if not row["failures"] else f"fail ({len(row['failures'])})"
        lines.append(
            f"| {point_label(row['vcc'], row['temp'], row['codes'])} "
            f"| {row['vce_max'][0]:.3f} V ({row['vce_max'][1]}) "
            f"| {row['vce_min'][0]:.3f} V ({row['vce_min'][1]}) "
            f"| {row['vbc_max'][0]:+.3f} V ({row['vbc_max'][1]}) "
            f"| {row['ic_max'][0]:.2f} ({row['ic_max'][1]}) "
            f"| {row['tail_min'][0]:.3f} V ({row['tail_min'][1]}) "
            f"| {row['lv_max'][0]:.3f} V ({row['lv_max'][1]}) | {result} |")
    failing = [(row, failure) for row in rows for failure in row["failures"]]
    if failing:
        lines += ["", "Devices past a limit:", ""]
        lines += [f"- {point_label(row['vcc'], row['temp'], row['codes'])}: {failure}" for row, failure in failing]
    labels = [point_label(row["vcc"], row["temp"], row["codes"]) for row in rows]
    lines += ["", "## Every HBT", "",
              "Lowest Vce and highest internal Vbc while conducting (a dash where the device never "
              "conducts), per point; then the highest Vce and Ic per rating over all points.", "",
              "| Device | " + " | ".join(labels) + " | Highest Vce | Ic per rating |",
              "|---|" + "---|" * (len(labels) + 2)]
    for name in sorted(results[0][0]):
        cells = []
        for result in results:
            vce_max, vce_min, vbc_max, _ = result[0][name]
            cells.append("-" if vce_min is None else f"{vce_min:.3f} / {vbc_max:+.3f}")
        highest = max(result[0][name][0] for result in results)
        ratio = max(result[0][name][3] for result in results)
        lines.append(f"| {name} | " + " | ".join(cells) + f" | {highest:.3f} | {ratio:.2f} |")
    lines += ["", "## Every tail", "", "Lowest Vds per point, against the 0.3 V floor.", "",
              "| Device | " + " | ".join(labels) + " |", "|---|" + "---|" * len(labels)]
    for name in sorted(results[0][1]):
        lines.append(f"| {name} | " + " | ".join(f"{result[1][name]:.3f}" for result in results) + " |")
    lines.append("")
    pathlib.Path(path).write_text("\n".join(lines))


def main(argv=None):
    import argparse
    parser = argparse.ArgumentParser()
    parser.add_argument("--dir", default=str(ROOT / "build" / "dfe"))
    parser.add_argument("--report", default=str(ROOT / "doc" / "headroom.md"))
    parser.add_argument("--power-up", action="store_true",
                        help="run every deck from a power-up from zero, even where Newton converges")
    args = parser.parse_args(argv)
    rows, results, cpu_total = [], [], 0.0
    for vcc, temp, codes in POINTS:
        result, cpu = run_point(vcc, temp, codes, args.dir, args.power_up)
        cpu_total += cpu
        row = summary(vcc, temp, result)
        row["codes"] = codes
        rows.append(row)
        results.append(result)
        print(f"vcc {vcc} temp {temp} taps {codes}: vce_max {row['vce_max'][0]:.3f} ({row['vce_max'][1]}), "
              f"vce_min {row['vce_min'][0]:.3f} ({row['vce_min'][1]}), vbc_max {row['vbc_max'][0]:+.3f} "
              f"({row['vbc_max'][1]}), ic {row['ic_max'][0]:.2f} ({row['ic_max'][1]}), tail_min "
              f"{row['tail_min'][0]:.3f} ({row['tail_min'][1]}), lv_max {row['lv_max'][0]:.3f} ({row['lv_max'][1]})")
        for failure in row["failures"]:
            print(f"  FAIL {failure}")
        for name, (vce_max, vce_min, vbc_max, ratio) in sorted(result[0].items()):
            low = "-" if vce_min is None else f"{vce_min:.3f}"
            vbc = "-" if vbc_max is None else f"{vbc_max:+.3f}"
            print(f"  hbt {name} vce_max {vce_max:.3f} vce_min {low} vbc_int_max {vbc} ic_per_rating {ratio:.2f}")
        for name, value in sorted(result[1].items()):
            print(f"  tail {name} vds_min {value:.3f} {'ok' if value >= TAIL_MIN else 'FAIL'}")
    write_report(rows, results, args.report, cpu_total)
    print(f"headroom_failures = {sum(len(row['failures']) for row in rows)}")
    print(f"cpu_seconds = {cpu_total:.1f}")


if __name__ == "__main__":
    main()
