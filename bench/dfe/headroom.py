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
TAPS = {"h1": 0.5e-3, "h2": 0.25e-3, "h3": 0.15e-3}
POINTS = [(2.375, -40), (2.625, -40), (2.625, 105)]
VCE_MAX = 1.5
VCE_MIN = 0.3
TAIL_MIN = 0.3
LV_MAX = 1.32
# a device conducts while its Vbe is within 0.1 V of a 1 mA stripe (above about 2% of 1 mA)
CONDUCTING_MARGIN = 0.1
# the first two clock periods settle the bench from its operating point and are not judged
JUDGED_FROM = 2 * dfebench.CLOCK_PERIOD

# instance in the bench, its cell, and the bench nets on its ports
INSTANCES = {
    "xctle1": ("ctle1", "pad_p pad_n c1p c1n 0 0 0 vbn vbnh vcc 0"),
    "xctle2": ("ctle2", "c1p c1n inp inn 0 0 0 vbn vbnh vcc 0"),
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


def check(raw, temp):
    """Extremes of every HBT, tail and sg13_lv device of the listed instances."""
    judged = raw["time"] >= JUDGED_FROM
    if not judged.any():
        raise dfemeasure.MeasurementError("record ends before the judged window")
    raw = {name: values[judged] for name, values in raw.items()}
    hbt_vce, tails, lv_terminal = {}, {}, {}
    for instance, (cell, net_text) in INSTANCES.items():
        ports, devices = parse_cell((ROOT / "circuits" / f"{cell}.sp").read_text())
        nets = net_text.split()
        if len(nets) != len(ports):
            raise dfemeasure.MeasurementError(f"{instance}: {len(nets)} nets for {len(ports)} ports")
        for name, model, nodes in devices:
            volts = [voltage(raw, node_vector(instance, ports, nets, node)) for node in nodes]
            label = f"{instance}.{name}"
            if model.lower().startswith("npn13g2"):
                vce = np.asarray(volts[0] - volts[2]) * np.ones_like(raw["time"])
                vbe = np.asarray(volts[1] - volts[2]) * np.ones_like(raw["time"])
                # the lowest Vce counts only while the device conducts
                conducting = vbe > dfebench.vbe(temp) - CONDUCTING_MARGIN
                lowest = float(np.min(vce[conducting])) if conducting.any() else float("inf")
                hbt_vce[label] = (float(np.max(vce)), lowest)
            elif model.lower().startswith("sg13_"):
                gate = nodes[1]
                if gate in ("vbn", "vbnh"):
                    tails[label] = float(np.min(np.asarray(volts[0] - volts[2])))
                if model.lower().startswith("sg13_lv"):
                    largest = 0.0
                    for first in range(4):
                        for second in range(first + 1, 4):
                            largest = max(largest, float(np.max(np.abs(np.asarray(volts[first] - volts[second])))))
                    lv_terminal[label] = largest
    if not hbt_vce or not tails:
        raise dfemeasure.MeasurementError("no devices found to check")
    return hbt_vce, tails, lv_terminal


def run_point(vcc, temp, out_dir):
    settings = dfebench.kit.corner_settings("tt", temp=temp, vcc=vcc)
    run_dir = pathlib.Path(out_dir) / f"headroom_{vcc:g}V_{temp:g}C"
    header = dfebench.prepare(run_dir, settings)
    text = core_bench.deck(settings, header, BITS, SOURCE_AMPLITUDE, TAPS, raw_name="headroom.raw",
                           step=0.5e-12, front_end=True, save_all=True)
    log, cpu = dfebench.run(text, run_dir, "headroom")
    raw = dfebench.read_raw(run_dir / "headroom.raw")
    return check(raw, temp), cpu


def summary(vcc, temp, result):
    hbt_vce, tails, lv_terminal = result
    high_name, high = dfemeasure.worst({name: value[0] for name, value in hbt_vce.items()}, largest=True)
    low_name, low = dfemeasure.worst({name: value[1] for name, value in hbt_vce.items()}, largest=False)
    tail_name, tail = dfemeasure.worst(tails, largest=False)
    lv_name, lv = dfemeasure.worst(lv_terminal, largest=True)
    failures = []
    if high > VCE_MAX:
        failures.append(f"Vce {high:.3f} V above {VCE_MAX} V")
    if vcc < 2.5 and low < VCE_MIN:
        failures.append(f"Vce {low:.3f} V under {VCE_MIN} V")
    if vcc < 2.5 and tail < TAIL_MIN:
        failures.append(f"tail {tail:.3f} V under {TAIL_MIN} V")
    if lv > LV_MAX:
        failures.append(f"sg13_lv {lv:.3f} V above {LV_MAX} V")
    return {"vcc": vcc, "temp": temp, "vce_max": (high, high_name), "vce_min": (low, low_name),
            "tail_min": (tail, tail_name), "lv_max": (lv, lv_name), "failures": failures}


def write_report(rows, path, cpu):
    lines = [
        "# Headroom of the CTLE, summer and L1 chain",
        "",
        "The chain is rx_input, CTLE1 and CTLE2 at code 0, the DFE core with L2 0 and the error",
        "latch as loads, driven with 4 zeros, 31 ones and 4 zeros at 16 Gb/s and 700 mVppd at the",
        "CTLE1 input. Taps are at half scale (h1 0.5 mA, h2 0.25 mA, h3 0.15 mA) as ideal sinks.",
        "Each point is the typical process with the stated supply and temperature, on schematic,",
        f"from `make headroom` (run folders `build/dfe/headroom_*`, {cpu:.0f} CPU seconds in all).",
        "",
        "| vcc | Temperature | Highest Vce | Lowest Vce | Lowest tail Vds | Largest sg13_lv terminal voltage | Result |",
        "|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        result = "pass" if not row["failures"] else "fail: " + ", ".join(row["failures"])
        lines.append(
            f"| {row['vcc']} V | {row['temp']} C | {row['vce_max'][0]:.3f} V ({row['vce_max'][1]}) "
            f"| {row['vce_min'][0]:.3f} V ({row['vce_min'][1]}) | {row['tail_min'][0]:.3f} V ({row['tail_min'][1]}) "
            f"| {row['lv_max'][0]:.3f} V ({row['lv_max'][1]}) | {result} |")
    lines += [
        "",
        f"Limits: Vce at most {VCE_MAX} V at every point. At 2.375 V every HBT keeps at least {VCE_MIN} V Vce",
        f"and every tail at least {TAIL_MIN} V. No sg13_lv device sees more than {LV_MAX} V between two terminals.",
        "The lowest Vce counts only samples where the device conducts (Vbe within "
        f"{CONDUCTING_MARGIN} V of a 1 mA",
        "stripe), so the off side of a tap pair whose DAC sinks nothing is left out. The first",
        f"{JUDGED_FROM * 1e12:.0f} ps, where the bench settles from its operating point, are not judged.",
        "",
    ]
    pathlib.Path(path).write_text("\n".join(lines))


def main(argv=None):
    import argparse
    parser = argparse.ArgumentParser()
    parser.add_argument("--dir", default=str(ROOT / "build" / "dfe"))
    parser.add_argument("--report", default=str(ROOT / "doc" / "headroom.md"))
    args = parser.parse_args(argv)
    rows, cpu_total = [], 0.0
    for vcc, temp in POINTS:
        result, cpu = run_point(vcc, temp, args.dir)
        cpu_total += cpu
        row = summary(vcc, temp, result)
        rows.append(row)
        print(f"vcc {vcc} temp {temp}: vce_max {row['vce_max'][0]:.3f} ({row['vce_max'][1]}), "
              f"vce_min {row['vce_min'][0]:.3f} ({row['vce_min'][1]}), tail_min {row['tail_min'][0]:.3f} "
              f"({row['tail_min'][1]}), lv_max {row['lv_max'][0]:.3f} ({row['lv_max'][1]}), "
              f"{'pass' if not row['failures'] else 'FAIL ' + '; '.join(row['failures'])}")
    write_report(rows, args.report, cpu_total)
    print(f"headroom_failures = {sum(len(row['failures']) for row in rows)}")
    print(f"cpu_seconds = {cpu_total:.1f}")


if __name__ == "__main__":
    main()
