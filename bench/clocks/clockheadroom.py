"""Device voltages of the clock buffers, dividers and demultiplexers over a short tree run."""
import argparse
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import kit  # noqa: E402
import rawfile  # noqa: E402
import clockmeasure as cm  # noqa: E402
import clocktree as tree  # noqa: E402

BLOCKS = ("clk_buffer", "cml_div2", "cml_demux12")
VCE_MAX = 1.5
LV_MAX = 1.32
VCE_MIN = 0.3
TAIL_MIN = 0.25


def devices(text):
    """Ports and kit devices of the one subcircuit in a circuit file."""
    ports, found = None, []
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            ports = [word.lower() for word in words[2:]]
        elif words[0].lower().startswith("x"):
            model = next((word for word in words[1:] if not re.search(r"[=]", word)
                          and word.lower() in ("npn13g2", "sg13_lv_nmos", "sg13_lv_pmos")), None)
            if model:
                count = 3 if model.lower() == "npn13g2" else 4
                found.append((words[0].lower(), model.lower(), [w.lower() for w in words[1:1 + count]]))
    if ports is None:
        raise cm.MeasurementError("no .subckt line")
    return ports, found


def instances(deck):
    """Bench instances of the checked blocks: name, block and connected nets."""
    found = []
    for line in deck.splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower().startswith("x") and words[-1] in BLOCKS:
            found.append((words[0].lower(), words[-1], [w.lower() for w in words[1:-1]]))
    return found


def check(wave, deck):
    worst = {"vce_max": (-1.0, ""), "vce_min": (9.0, ""), "lv_max": (-1.0, ""), "tail_min": (9.0, "")}
    library = {name: devices((tree.ROOT / "circuits" / f"{name}.sp").read_text()) for name in BLOCKS}

    def node(instance, ports, nets, name):
        if name in ports:
            name = nets[ports.index(name)]
            if name == "vss":
                return np.zeros_like(wave["time"])
            return wave[f"v({name})"] if f"v({name})" in wave else wave[name]
        key = f"{instance}.{name}"
        for candidate in (f"v({key})", key):
            if candidate in wave:
                return wave[candidate]
        raise cm.MeasurementError(f"node {key} not saved")

    for instance, block, nets in instances(deck):
        ports, found = library[block]
        for device, model, terminals in found:
            volts = [node(instance, ports, nets, name) for name in terminals]
            where = f"{instance}.{device}"
            if model == "npn13g2":
                vce = volts[0] - volts[2]
                vbe = volts[1] - volts[2]
                if vce.max() > worst["vce_max"][0]:
                    worst["vce_max"] = (vce.max(), where)
                # Vce counts only while the device conducts: an off device with its base
                # 0.1 V or more below its own peak Vbe carries under 2% of its current.
                conducting = vbe >= vbe.max() - 0.1
                if vce[conducting].min() < worst["vce_min"][0]:
                    worst["vce_min"] = (vce[conducting].min(), where)
            else:
                spread = max(np.max(np.abs(a - b)) for a in volts for b in volts)
                if spread > worst["lv_max"][0]:
                    worst["lv_max"] = (spread, where)
                vds = volts[0] - volts[2]
                if vds.min() < worst["tail_min"][0]:
                    worst["tail_min"] = (vds.min(), where)
    return worst


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="fast")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vcc", type=float)
    parser.add_argument("--dir", required=True)
    args = parser.parse_args()
    run_dir = pathlib.Path(args.dir)
    settings = kit.corner_settings(args.corner, temp=args.temp, vcc=args.vcc)
    header = kit.prepare(run_dir, settings)
    stream = cm.prbs7(40)
    phase_bits = {0: stream[0::2], 1: stream[1::2]}
    deck_text = tree.build_deck(header.resolve(), 1.5e-9, 1e-12, phase_bits, save_all=True)
    deck = run_dir / "tree.sp"
    deck.write_text(deck_text)
    kit.run_ngspice(deck.resolve(), run_dir)
    wave = rawfile.read(run_dir / "tree.raw")
    keep = wave["time"] >= 0.7e-9
    wave = {key: value[keep] for key, value in wave.items()}
    worst = check(wave, deck_text)
    lines = [f"corner {settings['name']} temp {settings['temp']} vcc {settings['vcc']}"]
    limits = {"vce_max": ("<=", VCE_MAX), "vce_min": (">=", VCE_MIN),
              "lv_max": ("<=", LV_MAX), "tail_min": (">=", TAIL_MIN)}
    # The minimums are a rule at the low supply end only; elsewhere they are printed.
    low_supply = settings["vcc"] <= 2.375
    failed = False
    for key, (value, where) in worst.items():
        sense, limit = limits[key]
        good = value <= limit if sense == "<=" else value >= limit
        if sense == ">=" and not low_supply:
            verdict = "(rule at 2.375 V only)"
        else:
            verdict = "ok" if good else "FAIL"
            failed |= not good
        lines.append(f"{key:9s} {value:6.3f} V at {where:28s} limit {sense} {limit} {verdict}")
    text = "\n".join(lines) + "\n"
    (run_dir / "headroom.txt").write_text(text)
    print(text)
    if failed:
        sys.exit(1)


if __name__ == "__main__":
    main()
