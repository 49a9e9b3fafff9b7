"""Clock and 1:4 demultiplexer tree of one lane: bench deck, run and figures."""
import argparse
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import kit  # noqa: E402
import rawfile  # noqa: E402
import clockmeasure as cm  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
CIRCUITS = ["clk_buffer", "cml_div2", "cml_demux12", "cml_latch", "cml2cmos"]

HALF_PERIOD = 62.5e-12          # of the 8 GHz clocks
QUADRATURE = 31.25e-12          # ck90 lags ck0
CLOCK_EDGE = 15e-12
DATA_EDGE = 20e-12
FIRST_EDGE = 100e-12            # ck0 starts its first rise here
DATA_DELAY = 31e-12             # L3 input changes this long after the ck0 edge that closes L3
DIRECT_DELAY = 5e-12            # a direct source starts its edge this long after the ck0 edge, as L3 would

# second-stage outputs of each phase, earliest bit first
STAGE2 = {0: ("b0", "b1", "b2", "b3"), 1: ("b4", "b5", "b6", "b7")}

LOAD_SUBCKT = """
* estimated input of one CML pair: two bases, tail from vbn
.subckt pair_load inp inn col vbn vss nx=1 units=5
xq1 col inp e vss npn13G2 Nx={nx}
xq2 col inn e vss npn13G2 Nx={nx}
xm e vbn vss vss sg13_lv_nmos w=4u l=1u m={units}
.ends pair_load
"""


def pwl_bits(bits, first_change, edge, swing=0.3):
    """PWL points of one side of a CML source (0 high, -swing low) relative to vcc."""
    points = [(0.0, 0.0 if bits[0] else -swing)]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            when = first_change + (index - 1) * 2 * HALF_PERIOD
            old = 0.0 if bits[index - 1] else -swing
            new = 0.0 if bits[index] else -swing
            points.append((when, old))
            points.append((when + edge, new))
    return " ".join(f"{t * 1e12:.3f}p {v:.3f}" for t, v in points)


def build_deck(header, stop, step, phase_bits, save_all=False, shift=None):
    clock_low, clock_high = -0.45, -0.15
    pulse = (f"PULSE({{}} {{}} {{}} {CLOCK_EDGE * 1e12:g}p {CLOCK_EDGE * 1e12:g}p "
             f"{(HALF_PERIOD - CLOCK_EDGE) * 1e12:g}p {2 * HALF_PERIOD * 1e12:g}p)")

    def clock(name, delay, invert):
        low, high = (clock_high, clock_low) if invert else (clock_low, clock_high)
        return f"v{name} {name}_src vcc " + pulse.format(low, high, f"{delay * 1e12:g}p")

    lines = ["* piatrack-rx clock and demultiplexer tree",
             f".include {header}"]
    lines += [f".include {ROOT / 'circuits' / (name + '.sp')}" for name in CIRCUITS]
    lines.append(LOAD_SUBCKT)
    lines += [
        "* supplies and bias",
        "vcc vcc 0 {vcc}",
        "vss vss 0 0",
        "vdd vdd 0 {vdd}",
        "* own supplies of the buffers, dividers and demultiplexers, for their currents",
        "vcc_buffers vcc_buffers 0 {vcc}",
        "vcc_dividers vcc_dividers 0 {vcc}",
        "vcc_demux vcc_demux 0 {vcc}",
        "iref vcc vbn 100u",
        "xmref vbn vbn vss vss sg13_lv_nmos w=4u l=1u",
        "* The operating point diverges at 2.375 V and -40 C without a first guess for vbn.",
        ".nodeset v(vbn)=0.65",
        "vdlow dlow vcc -0.3",
        "* collectors of a latch clock pair sit one Vbe below level D",
        "vclock_col clock_col vcc -1.05",
        "",
        "* 8 GHz I and Q clocks, 600 mVppd at vcc - 0.3 V, 50 ohm a side",
        clock("ck0p", FIRST_EDGE, False),
        clock("ck0n", FIRST_EDGE, True),
        clock("ck90p", FIRST_EDGE + QUADRATURE, False),
        clock("ck90n", FIRST_EDGE + QUADRATURE, True),
    ]
    for name in ("ck0p", "ck0n", "ck90p", "ck90n"):
        lines.append(f"r{name} {name}_src {name} 50")
    lines += [
        "",
        "* clock buffers, divider chain",
        "xck0 ck0p ck0n k0p k0n vbn vcc_buffers vss clk_buffer",
        "xck90 ck90p ck90n k90p k90n vbn vcc_buffers vss clk_buffer",
        "xdiv4 k90p k90n k4p k4n k4dp k4dn vbn vcc_dividers vss cml_div2",
        "xdiv2 k4n k4p k2p k2n k2dp k2dn vbn vcc_dividers vss cml_div2",
        "",
    ]
    if shift is None:
        # phase 0 L3 is transparent while ck0 is low, so its input moves while ck0 is high
        lines.append("* L3 retimers as the data sources of the two phases")
        starts = {0: FIRST_EDGE + CLOCK_EDGE / 2 + DATA_DELAY,
                  1: FIRST_EDGE + CLOCK_EDGE / 2 + HALF_PERIOD + DATA_DELAY}
        nets = {0: ("d0p", "d0n"), 1: ("d1p", "d1n")}
    else:
        # margin sweep: sources straight into the first stages, moved by shift
        lines.append("* data sources in place of the L3 retimers")
        starts = {0: FIRST_EDGE + CLOCK_EDGE / 2 + HALF_PERIOD + DIRECT_DELAY + shift,
                  1: FIRST_EDGE + CLOCK_EDGE / 2 + 2 * HALF_PERIOD + DIRECT_DELAY + shift}
        nets = {0: ("l3_0p", "l3_0n"), 1: ("l3_1p", "l3_1n")}
    for phase, bits in phase_bits.items():
        plus, minus = nets[phase]
        lines.append(f"vd{phase}p d{phase}p_src vcc PWL({pwl_bits(bits, starts[phase], DATA_EDGE)})")
        lines.append(f"vd{phase}n d{phase}n_src vcc PWL({pwl_bits(1 - bits, starts[phase], DATA_EDGE)})")
        lines.append(f"rd{phase}p d{phase}p_src {plus} 50")
        lines.append(f"rd{phase}n d{phase}n_src {minus} 50")
    if shift is None:
        lines += ["xl3_0 d0p d0n k0n k0p l3_0p l3_0n vbn vcc vss cml_latch",
                  "xl3_1 d1p d1n k0p k0n l3_1p l3_1n vbn vcc vss cml_latch"]
    lines += [
        "",
        "* rest of the ck0 load: L2 x2 and the error latch as cml_latch (2 mA, Nx=2 clock pair),",
        "* L1 x2 as Nx=2 clock pairs at 3 mA, the subsampler latch as an Nx=1 pair at 0.4 mA",
        "xl2_0 vcc dlow k0p k0n x3p x3n vbn vcc vss cml_latch",
        "xl2_1 vcc dlow k0n k0p x4p x4n vbn vcc vss cml_latch",
        "xlerr vcc dlow k0n k0p x5p x5n vbn vcc vss cml_latch",
        "xl1_0 k0n k0p clock_col vbn vss pair_load nx=2 units=30",
        "xl1_1 k0p k0n clock_col vbn vss pair_load nx=2 units=30",
        "xlsub k0p k0n clock_col vbn vss pair_load nx=1 units=4",
        "* subsampler flop on the 2 GHz clock: two Nx=1 clock pairs at 0.4 mA",
        "xlsub2a k2p k2n clock_col vbn vss pair_load nx=1 units=4",
        "xlsub2b k2n k2p clock_col vbn vss pair_load nx=1 units=4",
        "* h3 tap pairs on the retimer outputs, 315 uA full scale",
        "xh3_0 l3_0p l3_0n vcc vbn vss pair_load nx=1 units=3",
        "xh3_1 l3_1p l3_1n vcc vbn vss pair_load nx=1 units=3",
        "",
        "* 1:4 demultiplexers",
        "xdm0 l3_0p l3_0n k4p k4n a0p a0n a1p a1n vbn vcc_demux vss cml_demux12",
        "xdm00 a0p a0n k2p k2n b0p b0n b2p b2n vbn vcc_demux vss cml_demux12",
        "xdm01 a1p a1n k2p k2n b1p b1n b3p b3n vbn vcc_demux vss cml_demux12",
        "xdm1 l3_1p l3_1n k4p k4n a4p a4n a5p a5n vbn vcc_demux vss cml_demux12",
        "xdm10 a4p a4n k2p k2n b4p b4n b6p b6n vbn vcc_demux vss cml_demux12",
        "xdm11 a5p a5n k2p k2n b5p b5n b7p b7n vbn vcc_demux vss cml_demux12",
        "",
        "* converter inputs: outputs of the second stages and the 2 GHz clock",
    ]
    for index in range(8):
        lines.append(f"xc2c{index} b{index}p b{index}n st{index} vbn vcc vdd vss cml2cmos")
    lines.append("xc2cck k2dp k2dn clk2g vbn vcc vdd vss cml2cmos")
    nodes = ["ck0p", "ck0n", "k0p", "k0n", "k90p", "k90n", "k4p", "k4n", "k4dp", "k4dn",
             "k2p", "k2n", "k2dp", "k2dn", "d0p", "d0n", "d1p", "d1n",
             "l3_0p", "l3_0n", "l3_1p", "l3_1n", "a0p", "a0n", "a1p", "a1n", "a4p", "a4n",
             "a5p", "a5n", "clk2g", "st0"] + [f"b{i}{s}" for i in range(8) for s in "pn"]
    lines += [
        "",
        ".control",
        "set filetype=binary",
        "save all" if save_all else "save " + " ".join(f"v({node})" for node in nodes) + " i(vcc) i(vdd) i(vcc_buffers) i(vcc_dividers) i(vcc_demux)",
        f"tran {step * 1e12:g}p {stop * 1e9:g}n 0 {step * 1e12:g}p",
        "write tree.raw",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def clock_figures(time, wave, start, name):
    diff = wave[name + "p"] - wave[name + "n"]
    rise, fall, swing = cm.edge_times(time, diff, start)
    single_rise, single_fall, single_swing = cm.edge_times(time, wave[name + "p"], start)
    return {
        "duty": cm.duty_cycle(time, diff, start),
        "period": cm.period(time, diff, start),
        "diff_rise": rise, "diff_fall": fall, "diff_swing": swing,
        "se_rise": single_rise, "se_fall": single_fall, "se_swing": single_swing,
        "se_high": np.percentile(wave[name + "p"][time >= start], 95),
        "se_low": np.percentile(wave[name + "p"][time >= start], 5),
    }


def analyse(raw_path, phase_bits, start, strict=True):
    wave = rawfile.read(raw_path)
    time = wave["time"]
    node = {key[2:-1]: value for key, value in wave.items() if key.startswith("v(")}
    figures = {"clocks": {}, "margins": {}, "streams": {}}
    for name in ("k0", "k90", "k4", "k2", "k2d"):
        figures["clocks"][name] = clock_figures(time, node, start, name)
    figures["supply_ma"] = {name: -1e3 * np.mean(wave[f"i({name})"][time >= start])
                            for name in ("vcc_buffers", "vcc_dividers", "vcc_demux")}

    # divider start: from the operating point, which may be the metastable state
    figures["start"] = {}
    for name in ("k4d", "k2d"):
        diff = node[name + "p"] - node[name + "n"]
        full = np.nonzero(np.abs(diff) > 0.15)[0]
        if full.size == 0 or time[full[0]] > start:
            raise cm.MeasurementError(f"{name} reaches no full swing before {start * 1e9:g} ns")
        figures["start"][name] = (abs(diff[0]) < 0.05, time[full[0]])

    def edges(name):
        return cm.crossings(time, node[name + "p"] - node[name + "n"], 0.0, start)[0]

    k4 = edges("k4")
    k2 = edges("k2")
    k2_times, k2_dirs = cm.crossings(time, node["k2p"] - node["k2n"], 0.0, start)
    k2_rising = k2_times[k2_dirs > 0]
    k2_falling = k2_times[k2_dirs < 0]
    for phase, source, firsts in ((0, "l3_0", ("a0", "a1")), (1, "l3_1", ("a4", "a5"))):
        figures["margins"][f"stage1_{phase}"] = cm.margins(edges(source), k4)
        for first in firsts:
            figures["margins"][f"stage2_{first}"] = cm.margins(edges(first), k2)

    # second-stage outputs and the converted 2 GHz clock, from each rising edge of k2
    output_delays = []
    for index in range(8):
        moves = edges(f"b{index}")
        for edge in k2_rising:
            after = moves[(moves > edge) & (moves < edge + 250e-12)]
            output_delays += list(after - edge)
    if not output_delays:
        raise cm.MeasurementError("no second-stage output moved after a k2 rising edge")
    settled = node["clk2g"][time >= start]
    cmos = node["clk2g"] - 0.5 * (settled.max() + settled.min())
    cmos_times, cmos_dirs = cm.crossings(time, cmos, 0.0, start)
    cmos_rising = cmos_times[cmos_dirs > 0]
    lags = [cmos_rising[cmos_rising > edge][0] - edge for edge in k2_rising if np.any(cmos_rising > edge)]
    if not lags:
        raise cm.MeasurementError("clk2g does not rise after any k2 rising edge")
    figures["stage2_timing"] = {"output_min": min(output_delays), "output_max": max(output_delays),
                                "clk2g_lag": float(np.mean(lags)),
                                "clk2g_duty": cm.duty_cycle(time, cmos, start)}

    # sample the second-stage outputs half a 2 GHz period after each rising edge
    samples = np.array([edge for edge in k2_falling
                        if k2_rising[0] < edge < time[-1] - 20e-12])
    try:
        streams = {}
        for phase, outputs in STAGE2.items():
            columns = [cm.sample(time, node[o + "p"] - node[o + "n"], samples) for o in outputs]
            received = np.stack(columns, axis=1).reshape(-1)
            offset = cm.align(received, phase_bits[phase])
            streams[phase] = (received, offset)
            figures["streams"][phase] = {"bits": int(received.size), "offset": offset}
        # both phases at one latency: phase 0 bit 4i+k and phase 1 bit 4i+k share one 2 GHz cycle
        if streams[0][1] != streams[1][1]:
            raise cm.MeasurementError(
                f"phases slip: phase 0 offset {streams[0][1]}, phase 1 offset {streams[1][1]}")
    except cm.MeasurementError as error:
        if strict:
            raise
        figures["streams"] = {}
        figures["stream_error"] = str(error)
    return figures


def report(figures):
    lines = []
    for name, clock in figures["clocks"].items():
        lines.append(
            f"{name:4s} period {clock['period'] * 1e12:7.2f} ps  duty {clock['duty'] * 100:5.2f} %  "
            f"diff 20-80 rise {clock['diff_rise'] * 1e12:5.1f} fall {clock['diff_fall'] * 1e12:5.1f} ps  "
            f"single 20-80 rise {clock['se_rise'] * 1e12:5.1f} fall {clock['se_fall'] * 1e12:5.1f} ps  "
            f"high {clock['se_high']:.3f} V low {clock['se_low']:.3f} V "
            f"swing {clock['se_swing'] * 1e3:.0f} mV")
    for name, (setup, hold) in figures["margins"].items():
        lines.append(f"margin {name:9s} setup {setup * 1e12:6.1f} ps  hold {hold * 1e12:6.1f} ps")
    for name, (metastable, when) in figures["start"].items():
        state = "metastable" if metastable else "latched"
        lines.append(f"{name} starts {state} at the operating point, full swing at {when * 1e12:.0f} ps")
    timing = figures["stage2_timing"]
    lines.append(f"stage 2 outputs move {timing['output_min'] * 1e12:.1f} to {timing['output_max'] * 1e12:.1f} ps "
                 f"after the k2 rising edge; clk2g (converted) rises {timing['clk2g_lag'] * 1e12:.1f} ps "
                 f"after it, duty {timing['clk2g_duty'] * 100:.1f} %")
    for phase, stream in figures["streams"].items():
        lines.append(f"phase {phase}: {stream['bits']} bits demultiplexed without error, "
                     f"first bit is phase bit {stream['offset']}")
    for name, current in figures["supply_ma"].items():
        lines.append(f"{name} {current:.2f} mA")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vcc", type=float)
    parser.add_argument("--bits", type=int, default=88, help="bits a phase")
    parser.add_argument("--step", type=float, default=1e-12)
    parser.add_argument("--dir", default=str(ROOT / "build" / "clocks" / "tree"))
    parser.add_argument("--start", type=float, default=1.5e-9,
                        help="settling time excluded from the figures")
    parser.add_argument("--analyse-only", action="store_true",
                        help="measure the existing tree.raw again; its deck must match")
    args = parser.parse_args()

    run_dir = pathlib.Path(args.dir)
    settings = kit.corner_settings(args.corner, temp=args.temp, vcc=args.vcc)
    header = kit.prepare(run_dir, settings)
    stream = cm.prbs7(2 * args.bits + 2)
    phase_bits = {0: stream[0::2][:args.bits], 1: stream[1::2][:args.bits]}
    stop = FIRST_EDGE + args.bits * 2 * HALF_PERIOD
    deck = run_dir / "tree.sp"
    text = build_deck(header.resolve(), stop, args.step, phase_bits)
    if args.analyse_only:
        log_path = run_dir / "tree.log"
        if not deck.exists() or deck.read_text() != text or not log_path.exists():
            raise cm.MeasurementError(f"{run_dir}: no finished run of this deck to measure again")
        run_note = "measured again from the existing run"
    else:
        deck.write_text(text)
        _, cpu = kit.run_ngspice(deck.resolve(), run_dir)
        run_note = f"cpu {cpu:.0f} s"
    figures = analyse(run_dir / "tree.raw", phase_bits, args.start)
    text = (f"corner {settings['name']} temp {settings['temp']} vcc {settings['vcc']}\n"
            + report(figures) + f"\n{run_note}\n")
    (run_dir / "figures.txt").write_text(text)
    print(text)


if __name__ == "__main__":
    main()
