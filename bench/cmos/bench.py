#!/usr/bin/env python3
"""CMOS back end bench: converters, clock divider, deserialiser and error subsampler."""
import argparse
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
import kit  # noqa: E402
from cmos import measure  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[2]
CELLS = ["cml2cmos", "cmos_deser18", "cmos_deser18_input", "cmos_clkdiv", "err_subsampler"]

BIT = 500e-12          # 2 Gb/s
ERROR_BIT = 125e-12    # 8 GHz ck0 period
FIRST_EDGE = 0.3e-9    # first rising edge of the 2 GHz clock
DATA_LAG = 30e-12      # demux output change after the 2 GHz clock edge
FOLLOWER_LAG = 5e-12   # qp/qn behind qdp/qdn
CK0_LEAD = 80e-12      # ck0 rises this long before ck2: a quarter period and two divider delays
EDGE = 20e-12
SWING = 0.3
SEED = 7
# Newton's operating point of this deck fails at some corners with either deserialiser, at the
# converter's followers, so a failed one is retried from a supply ramp under uic. There the
# bias source gives 1 mA for 0.2 ns to charge the tail gates on vbn, which otherwise take
# some 6 ns from 100 uA.
RAMP = 100e-12
# After the ramp clk2g starts toggling about 11 ns later at slow (the converter's bias and
# gates settle first), so a ramped deck runs four words longer and is measured from then on.
POWER_UP_WORDS = 4
BIAS_KICK = "pwl(0 0 1e-10 1m 3e-10 1m 3.5e-10 100u)"
CLOCK_SOURCE_LAG = 200e-12
STRESS = {"temp": 105, "vcc": 2.625, "vdd": 1.26}   # the highest supplies, hot
STRESS_STOP = 6e-9     # one whole word after the divider has started
LV_LIMIT = 1.32
JUNCTION_LIMIT = -0.3  # forward bias of a drain or source junction
CHECKED = ("cml2cmos", "cmos_deser18", "cmos_deser18_input")
READ_AFTER = 2e-9      # words are read where the lane reads them, at the next rising edge of clk250


def prbs7(count):
    state = 0x7F
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return np.array(bits)


def pwl(times, levels, high, low, initial):
    """Piecewise-linear text for a stream that moves to levels[i] at times[i]."""
    points = [(0.0, high if initial else low)]
    current = initial
    for when, level in zip(times, levels):
        if level == current:
            continue
        points.append((when, high if current else low))
        points.append((when + EDGE, high if level else low))
        current = level
    return "pwl(" + " ".join(f"{t:.4e} {v:.4f}" for t, v in points) + ")"


def differential(name, plus, minus, anchor, times, levels, offset):
    """Two sources hung from the anchor rail, swing SWING a side below offset, 50 ohm each."""
    high, low = -offset, -offset - SWING
    return [f"v{name}p {name}pa {anchor} {pwl(times, levels, high, low, levels[0])}",
            f"v{name}n {name}na {anchor} {pwl(times, [1 - b for b in levels], high, low, 1 - levels[0])}",
            f"r{name}p {name}pa {plus} 50",
            f"r{name}n {name}na {minus} 50"]


def supplies(power_up):
    if not power_up:
        return ["vcc vcc 0 {vcc}", "vdd vdd 0 {vdd}", "vccc vccc 0 {vcc}", "vddc vddc 0 {vdd}"]
    return ["* supplies ramped from zero under uic, as in the lane",
            *(f"{name} {name} 0 pwl(0 0 {RAMP!r} {{{level}}})"
              for name, level in (("vcc", "vcc"), ("vdd", "vdd"), ("vccc", "vcc"), ("vddc", "vdd")))]


def build(settings, words, clock_source=False, probe=None, power_up=False, terminals=None):
    stop = STRESS_STOP if probe else FIRST_EDGE + (8 * words + 18) * BIT
    late = 8 * POWER_UP_WORDS if power_up else 0
    stop += late * BIT
    settle_edge = 12 + late
    periods = int(stop / BIT) + 2
    clock_edges = FIRST_EDGE + BIT * np.arange(periods)
    data = prbs7(periods)
    ck0_first = FIRST_EDGE + FOLLOWER_LAG - CK0_LEAD
    error_count = int(stop / ERROR_BIT) + 4
    ck0_rise = ck0_first + ERROR_BIT * np.arange(-1, error_count)
    errors = np.random.RandomState(SEED).randint(0, 2, ck0_rise.size)
    vbe = 0.85 - 1.8e-3 * (settings["temp"] - 25)

    # clock as two half-period levels per period
    clock_times, clock_levels = [], []
    for edge in clock_edges:
        clock_times += [edge - EDGE / 2, edge + BIT / 2 - EDGE / 2]
        clock_levels += [1, 0]
    ck2_times = [t + FOLLOWER_LAG for t in clock_times]
    ck0_times, ck0_levels = [], []
    for edge in ck0_rise:
        ck0_times += [edge - EDGE / 2, edge + ERROR_BIT / 2 - EDGE / 2]
        ck0_levels += [1, 0]
    # error latch output settles a quarter period into its transparent (ck0 low) half
    error_times = ck0_rise - ERROR_BIT / 2 + ERROR_BIT / 4

    lines = ["* cmos back end bench",
             f".include {kit.prepare(settings['run_dir'], settings)}"]
    lines += [f".include {ROOT / 'circuits' / (cell + '.sp')}" for cell in CELLS]
    lines += [
        *supplies(power_up),
        "* bias stand-in: one unit device on the bench's 100 uA",
        f"iref vdd vbn {BIAS_KICK if power_up else '100u'}",
        "xmb vbn vbn 0 0 sg13_lv_nmos w=4u l=1u",
    ]
    lines += differential("ckd", "qdp", "qdn", "vcc", clock_times, clock_levels, 0.0)
    lines += differential("ck2", "ck2p", "ck2n", "vcc", ck2_times, clock_levels, vbe)
    lines += differential("ck0", "ck0p", "ck0n", "vcc", ck0_times, ck0_levels, vbe)
    lines += differential("dat", "dp", "dn", "vcc", clock_edges + DATA_LAG, list(data), 0.0)
    lines += differential("err", "ep", "en", "vcc", error_times, list(errors), 0.0)
    lines += [
        "* converters on their own supplies, so that their currents can be read",
        "xcvd dp dn din vbn vccc vddc 0 cml2cmos",
        *(["* clk2g from a 50 ohm source, one data converter delay after qdp/qdn",
           "vck2 ck2src 0 " + pwl([t + CLOCK_SOURCE_LAG for t in clock_times], clock_levels,
                                  settings["vdd"], 0.0, 1),
           "rck2 ck2src clk2g 50",
           "xcvk qdp qdn spare vbn vccc vddc 0 cml2cmos"] if clock_source
          else ["xcvk qdp qdn clk2g vbn vccc vddc 0 cml2cmos"]),
        "xdes din clk2g clk250 q0 q1 q2 q3 q4 q5 q6 q7 vdd 0 cmos_deser18",
        "xdiv clk2g clk250 clk125 vdd 0 cmos_clkdiv",
        "xsub ep en ck0p ck0n ck2p ck2n clk250 rx_err vbn vcc vdd 0 err_subsampler",
        "* seven more deserialiser input stages on clk2g, and the clock wire across them",
        *[f"xcopy{k} 0 clk2g vdd 0 cmos_deser18_input" for k in range(7)],
        "ck2w clk2g 0 100f",
        "* clk250 also feeds seven more word registers, the logic clock tree and its wire",
        "ck250w clk250 0 150f",
        "ck125w clk125 0 50f",
        *[f"cq{k} q{k} 0 5f" for k in range(8)],
        "crx rx_err 0 5f",
        "* 1 Gohm from every node to ground for nodes between off transistors; 1 nA a volt moves a",
        "* 1 fF node 1 mV a ns",
        ".option rshunt=1e9",
        f".tran 2p {stop:.4e}{' uic' if power_up else ''}",
        ".control",
    ]
    if probe:
        vectors = " ".join(f"v({node})" for node in probe)
        lines += [f"save {vectors}", "run", f"wrdata stress.txt {vectors}"]
    else:
        lines += [
            "save v(clk2g) v(clk250) v(clk125) v(din) v(rx_err) " + " ".join(f"v(q{k})" for k in range(8))
            + " vccc#branch vddc#branch v(dp) v(dn) v(qdp) v(qdn) v(xdes.ckf) v(xdes.en) v(xdes.enb) "
            + " ".join(f"v({node})" for node in terminals or ()),
            "run",
            "wrdata waves.txt v(clk2g) v(clk250) v(clk125) v(din) v(rx_err) "
            + " ".join(f"v(q{k})" for k in range(8)) + " i(vccc) i(vddc) v(dp)-v(dn) v(qdp)-v(qdn)"
            + " v(xdes.ckf) v(xdes.en) v(xdes.enb)"]
        if terminals:
            vectors = " ".join(f"v({node})" for node in terminals)
            lines += [f"wrdata terminals.txt {vectors}"]
    lines += [".endc", ".end"]
    truth = {"clock_edges": clock_edges, "data": data, "ck0_rise": ck0_rise,
             "errors": errors, "stop": stop, "settle": clock_edges[settle_edge],
             "start": clock_edges[late] if power_up else 0.0}
    return "\n".join(lines) + "\n", truth


def instances(deck):
    """Cell instances of the bench deck: (name, cell, nets)."""
    found = []
    for line in deck.splitlines():
        words = line.split()
        if words and words[0].startswith("x") and words[-1] in CELLS:
            found.append((words[0], words[-1], words[1:-1]))
    return found


def lv_devices(deck, cells=CELLS, kinds=False):
    """Terminal nodes of every sg13_lv device inside the given cells, by flattened name.

    With kinds, each value is (nodes, "nmos" or "pmos").
    """
    ports, bodies = {}, {}
    for cell in CELLS:
        current = None
        for line in (ROOT / "circuits" / f"{cell}.sp").read_text().splitlines():
            words = line.split("$")[0].split()
            if not words:
                continue
            if words[0].lower() == ".subckt":
                current = words[1]
                ports[current] = words[2:]
                bodies[current] = []
            elif words[0].lower() == ".ends":
                current = None
            elif current and len(words) > 5 and words[5].startswith("sg13_lv_"):
                bodies[current].append((words[0], words[1:5], words[5][len("sg13_lv_"):]))
    devices = {}
    for name, cell, nets in instances(deck):
        if cell not in cells:
            continue
        mapping = dict(zip(ports[cell], nets))
        for device, nodes, kind in bodies[cell]:
            flat = [mapping.get(node, f"{name}.{node}") for node in nodes]
            devices[f"{name}.{device}"] = (flat, kind) if kinds else flat
    return devices


def terminal_nodes(devices):
    return sorted({node for nodes, _ in devices.values() for node in nodes if node != "0"})


def without_subsampler(deck):
    """The bench deck without the error subsampler.

    Its converter is a generated copy of cml2cmos, so the two converters of the deck
    stand for it, and the divider stays to clock the deserialiser.
    """
    keep = [line for line in deck.splitlines() if not line.split() or line.split()[-1] != "err_subsampler"]
    return "\n".join(keep) + "\n"


def read_terminals(path, nodes, start=0.0):
    """Node voltages from start on; a ramped deck is judged once its clocks run."""
    table = np.loadtxt(path)
    if table.ndim != 2 or table.shape[1] != 2 * len(nodes):
        raise measure.MeasureError(f"{path}: unexpected columns")
    table = table[table[:, 0] >= start]
    if table.shape[0] < 2:
        raise measure.MeasureError(f"{path}: nothing after {start:.4e} s")
    return table[:, 0], {node: table[:, 2 * k + 1] for k, node in enumerate(nodes)}


def terminal_figures(devices, voltages):
    """Largest terminal pair and worst junction, each as (volts, device)."""
    pairs = measure.terminal_stress({name: nodes for name, (nodes, _) in devices.items()}, voltages)
    junction = measure.junction_forward(devices, voltages)
    return pairs, junction


def stress(settings_name, clock_source, run_dir):
    """Short run at the highest supplies and 105 C: terminal figures of the checked cells,
    the divider's largest terminal pair apart (it is generated), and the window count."""
    settings = kit.corner_settings(settings_name, **STRESS)
    run_dir = run_dir / "stress"
    settings["run_dir"] = run_dir
    deck = without_subsampler(build(settings, 1, clock_source, probe=["0"])[0])
    devices = lv_devices(deck, CHECKED, kinds=True)
    divider = lv_devices(deck, ("cmos_clkdiv",), kinds=True)
    nodes = terminal_nodes({**devices, **divider})
    target = run_dir / "stress.txt"

    def deck_for(power_up):
        return without_subsampler(build(settings, 1, clock_source, probe=nodes, power_up=power_up)[0])

    cpu, ramped = run_with_retry(deck_for, run_dir / "stress.sp", target)
    start = build(settings, 1, clock_source, probe=["0"], power_up=ramped)[1]["start"]
    time, voltages = read_terminals(target, nodes, start)
    windows = measure.crossings(time, voltages["xdes.en"], settings["vdd"] / 2, False).size
    pairs, junction = terminal_figures(devices, voltages)
    divider_pairs = measure.terminal_stress({name: nodes for name, (nodes, _) in divider.items()}, voltages)
    return {"pairs": pairs, "junction": junction, "divider": divider_pairs, "count": len(devices),
            "windows": windows, "cpu": cpu}


def run_with_retry(deck_for, path, target):
    """Runs the deck, and once more from a supply ramp if its operating point fails.

    Returns (CPU seconds, True if the ramp was used)."""
    for power_up in (False, True):
        path.write_text(deck_for(power_up))
        if target.exists():
            target.unlink()
        try:
            _, cpu = kit.run_ngspice(path, path.parent)
            return cpu, power_up
        except RuntimeError as error:
            if power_up or "operating point" not in str(error):
                raise
            print("operating point failed; run again from a supply ramp")


COLUMNS = ["clk2g", "clk250", "clk125", "din", "rx_err"] + [f"q{k}" for k in range(8)] + [
    "ivcc", "ivdd", "data_in", "clock_in", "shift_clock", "enable", "enable_n"]


def load(path):
    table = np.loadtxt(path)
    if table.ndim != 2 or table.shape[1] != 2 * len(COLUMNS):
        raise measure.MeasureError(f"{path}: unexpected columns")
    time = table[:, 0]
    return time, {name: table[:, 2 * k + 1] for k, name in enumerate(COLUMNS)}


def evaluate(time, waves, truth, vdd):
    half = vdd / 2
    settle = truth["settle"]
    result = {}

    # converters
    result["clk2g_duty"] = measure.duty_cycle(time, waves["clk2g"], half, settle)
    clock_in = measure.crossings(time, waves["clock_in"], 0.0, True)
    clock_out = measure.crossings(time, waves["clk2g"], half, True)
    data_in = measure.crossings(time, waves["data_in"], 0.0, True)
    data_out = measure.crossings(time, waves["din"], half, True)
    result["clock_converter_delay"] = float(np.median([clock_out[clock_out > t][0] - t for t in clock_in[clock_in > settle][:4]]))
    result["data_converter_delay"] = float(np.median([data_out[data_out > t][0] - t for t in data_in[data_in > settle][:4]]))
    # deserialiser capture: din against the falling edge of clk2g, both at the cell's ports
    falling = measure.crossings(time, waves["clk2g"], half, False)
    changes = np.sort(np.concatenate([data_out, measure.crossings(time, waves["din"], half, False)]))
    result["capture_setup"], result["capture_hold"] = measure.capture_margins(
        falling[falling > settle], changes[changes > settle])
    window = time > settle
    result["converter_vcc_ma"] = float(-np.mean(waves["ivcc"][window]) * 1e3 / 2)
    result["converter_vdd_ma"] = float(-np.mean(waves["ivdd"][window]) * 1e3 / 2)

    # clk125 against clk250
    fall250 = measure.crossings(time, waves["clk250"], half, False)
    rise250 = measure.crossings(time, waves["clk250"], half, True)
    edges125 = np.sort(np.concatenate([measure.crossings(time, waves["clk125"], half, True),
                                       measure.crossings(time, waves["clk125"], half, False)]))
    edges125 = edges125[edges125 > settle]
    kind, phase = measure.edge_phase(rise250, fall250, edges125)
    result["clk125_follows"] = kind
    result["clk125_after_clk250"] = (float(phase.min()), float(phase.max()))
    result["clk250_duty"] = measure.duty_cycle(time, waves["clk250"], half, settle)

    # the deserialiser samples clk250 on the falling edge of clk2g to place its word load,
    # so a falling edge of clk250 must keep clear of the clk2g falling edges on both sides
    result["load_setup"], result["load_hold"] = measure.capture_margins(
        falling[falling > settle], fall250[fall250 > settle])

    # word latches: transparent while either half of their clocked inverters conducts
    shift = measure.crossings(time, waves["shift_clock"], half, True)
    opens, closes = measure.latch_windows(
        *(measure.crossings(time, waves[name], half, rising)
          for name, rising in (("enable", True), ("enable", False), ("enable_n", False), ("enable_n", True))),
        settle)
    result["window_after"], result["window_ahead"] = measure.window_margins(shift, opens, closes)

    # words
    # the first word out after start-up precedes the first load of the word register
    launches = fall250[fall250 > settle][1:]
    launches = launches[launches + READ_AFTER < time[-1]]
    if launches.size < 4:
        raise measure.MeasureError("fewer than four words")
    output_edges = [np.sort(np.concatenate([measure.crossings(time, waves[f"q{k}"], half, True),
                                            measure.crossings(time, waves[f"q{k}"], half, False)]))
                    for k in range(8)]
    result["launch_delay"] = measure.launch_delays(launches, output_edges, 2e-9)
    # the logic captures the words on the rising edge of clk250
    result["word_setup"], result["word_hold"] = measure.capture_margins(
        rise250[rise250 > launches[0]], np.concatenate(output_edges))
    samples = launches + READ_AFTER
    words = np.array([measure.logic_at(time, waves[f"q{k}"], samples, vdd) for k in range(8)]).T
    received = words.reshape(-1)
    offsets = measure.stream_offsets(received, truth["data"])
    result["words"] = int(words.shape[0])
    result["data_offsets"] = offsets

    # error subsampler
    errors = measure.logic_at(time, waves["rx_err"], samples, vdd)
    index = np.floor((samples - truth["ck0_rise"][0]) / ERROR_BIT).astype(int)
    lags = measure.slot_offsets(errors, truth["errors"], index, range(0, 64))
    result["error_lags"] = lags
    result["error_words"] = int(errors.size)
    return result


def terminal_failures(case, volts, junction):
    failures = []
    if volts > LV_LIMIT:
        failures.append(f"sg13_lv terminal voltage {volts:.3f} V over {LV_LIMIT} V at {case}")
    if junction < JUNCTION_LIMIT:
        failures.append(f"junction forward-biased by {-junction:.3f} V at {case}")
    return failures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", required=True)
    parser.add_argument("--words", type=int, default=12)
    parser.add_argument("--no-run", action="store_true",
                        help="evaluate the waveforms already in the run folder")
    parser.add_argument("--no-stress", action="store_true",
                        help="leave out the terminal-voltage run at 2.625 V, 1.26 V and 105 C")
    parser.add_argument("--clock-source", action="store_true",
                        help="drive clk2g from a bench source, to check the CMOS blocks apart from the clock converter")
    args = parser.parse_args()
    run_dir = pathlib.Path(args.dir).resolve()
    settings = kit.corner_settings(args.corner)
    settings["run_dir"] = run_dir
    run_dir.mkdir(parents=True, exist_ok=True)
    deck, truth = build(settings, args.words, args.clock_source)
    checked = lv_devices(deck, CHECKED, kinds=True)
    nodes = terminal_nodes(checked)
    waves = run_dir / "waves.txt"
    if args.no_run:
        cpu, ramped = float("nan"), None
    else:
        def deck_for(power_up):
            return build(settings, args.words, args.clock_source, power_up=power_up, terminals=nodes)[0]

        cpu, ramped = run_with_retry(deck_for, run_dir / "cmos.sp", waves)
    if ramped or (ramped is None and "pwl(0 0" in (run_dir / "cmos.sp").read_text()):
        truth = build(settings, args.words, args.clock_source, power_up=True)[1]
    time, table = load(waves)
    result = evaluate(time, table, truth, settings["vdd"])
    result["terminals"] = terminal_figures(
        checked, read_terminals(run_dir / "terminals.txt", nodes, truth["start"])[1])
    if not args.no_stress:
        result["stress"] = stress(args.corner, args.clock_source, run_dir)

    source = "bench source" if args.clock_source else "clock converter"
    start = {None: "", False: ", operating point", True: ", supply ramp"}[ramped]
    print(f"corner {args.corner}, clk2g from the {source}, {result['words']} words, cpu {cpu:.0f} s{start}")
    if not args.clock_source:
        print(f"clk2g duty cycle            {result['clk2g_duty'] * 100:.1f} %")
    print(f"clk250 duty cycle           {result['clk250_duty'] * 100:.1f} %")
    if not args.clock_source:
        print(f"converter delay, clock      {result['clock_converter_delay'] * 1e12:.0f} ps")
    print(f"converter delay, data       {result['data_converter_delay'] * 1e12:.0f} ps")
    print(f"converter current           vcc {result['converter_vcc_ma']:.2f} mA, vdd {result['converter_vdd_ma']:.2f} mA each")
    low, high = result["clk125_after_clk250"]
    print(f"clk125 edges at clk250 {result['clk125_follows']} edges, {low * 1e12:+.0f} to {high * 1e12:+.0f} ps")
    low, high = result["launch_delay"]
    print(f"clk250 fall to q0..q7       {low * 1e12:.0f} to {high * 1e12:.0f} ps")
    print(f"din setup to clk2g fall     {result['capture_setup'] * 1e12:.0f} ps")
    print(f"din hold after clk2g fall   {result['capture_hold'] * 1e12:.0f} ps")
    print(f"clk250 fall, clk2g falls    next {result['load_setup'] * 1e12:.0f} ps after, "
          f"last {result['load_hold'] * 1e12:.0f} ps before")
    print(f"word latch window           opens {result['window_after'] * 1e12:.0f} ps after the shift clock, "
          f"closes {result['window_ahead'] * 1e12:.0f} ps ahead of the next")
    print(f"words at clk250 rise        setup {result['word_setup'] * 1e12:.0f} ps, "
          f"hold {result['word_hold'] * 1e12:.0f} ps")
    print(f"data offsets                {result['data_offsets']}")
    print(f"error lags                  {result['error_lags']} over {result['error_words']} words")
    failures = []
    if len(result["data_offsets"]) != 1:
        failures.append("deserialised words do not match the sent stream at exactly one offset")
    if len(result["error_lags"]) != 1:
        failures.append("rx_err does not match exactly one slot of the error stream")
    if not args.clock_source and not 0.45 <= result["clk2g_duty"] <= 0.55:
        failures.append("clk2g duty cycle outside 45 to 55%")
    if result["clk125_follows"] != "rise":
        failures.append("clk125 does not follow the rising edge of clk250")
    (volts, device), (junction, junction_device) = result["terminals"]
    print(f"largest sg13_lv terminal voltage at {args.corner}: {volts:.3f} V ({device}), "
          f"junction {junction:+.3f} V ({junction_device}), {len(checked)} devices")
    failures += terminal_failures(args.corner, volts, junction)
    if "stress" in result:
        figures = result["stress"]
        (volts, device), (junction, junction_device) = figures["pairs"], figures["junction"]
        print(f"largest sg13_lv terminal voltage at 2.625 V, 1.26 V, 105 C: {volts:.3f} V ({device}), "
              f"junction {junction:+.3f} V ({junction_device}), {figures['count']} devices, "
              f"{figures['windows']} word windows, cpu {figures['cpu']:.0f} s")
        print(f"generated divider, not judged here: {figures['divider'][0]:.3f} V ({figures['divider'][1]})")
        failures += terminal_failures("2.625 V, 1.26 V, 105 C", volts, junction)
        if figures["windows"] < 1:
            failures.append("no word window closed in the terminal-voltage run")
    else:
        print("sg13_lv terminal check at 2.625 V, 1.26 V, 105 C: not run (--no-stress)")
    for failure in failures:
        print("FAIL:", failure)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
