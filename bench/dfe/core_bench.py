"""DFE core testbench deck: core, L2 and L3 as in the lane, error latch and the lane's idac cells."""
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import dfebench  # noqa: E402
import lanebase  # noqa: E402

UI = dfebench.UI
INPUT_COMMON_MODE_DROP = 0.2
# summer input bits are centred this far ahead of their sampling edge
INPUT_LEAD = 8e-12
# DAC references at the bias block's currents; the trims' are PTAT, 32 uA at 25 C
REFERENCES = {"t1_0": 64e-6, "t1_1": 64e-6, "t2_0": 32e-6, "t2_1": 32e-6, "t3_0": 20e-6, "t3_1": 20e-6,
              "dlev": 64e-6}
TRIM_REFERENCE = 32e-6
# bench clock ahead of clk_buffer, as the lane drives it: EMF vcc - 0.3 V +-0.15 V through 50 ohm
BUFFER_INPUT_DROP = 0.3
BUFFER_INPUT_SWING = 0.15

TAP_NODES = {
    "h1": ("t1_0", "t1_1"),
    "h2": ("t2_0", "t2_1"),
    "h3": ("t3_0", "t3_1"),
}

SAVED_PAIRS = {
    # summer phase, tap: devices of the straight pair (collector on s_p, on s_n)
    (0, "h1"): ("xq10a", "xq10b"), (1, "h1"): ("xq11a", "xq11b"),
    (0, "h2"): ("xq20a", "xq20b"), (1, "h2"): ("xq21a", "xq21b"),
    (0, "h3"): ("xq30a", "xq30b"), (1, "h3"): ("xq31a", "xq31b"),
}


def sampling_instant(bit):
    """Bit j is sampled at j UI: odd bits on the rising edge of ck0 (phase 0), even bits on its falling edge."""
    return bit * UI


def phase_of(bit):
    return 0 if bit % 2 else 1


def trim_reference(temp):
    return TRIM_REFERENCE * (temp + 273.15) / 298.15


def dac(name, outputs, code):
    """One idac at a sign-magnitude code, its bits tied to vdd or ground, as rx_lane wires it."""
    bits = " ".join("vdd" if bit else "0" for bit in lanebase.encode(code))
    return f"xdac_{name} {bits} {outputs} ir_{name} vdd vcc 0 idac"


def dac_lines(settings, taps, dlev=0, trims=(0, 0, 0)):
    """Every DAC of the lane on the core and the error latch: taps of both phases, dLev and trims.

    taps maps h1, h2 and h3 to a code for both phases; the references are bench sources.
    """
    lines = ["* tap, threshold and trim DACs at their codes"]
    for tap, (node0, node1) in TAP_NODES.items():
        code = taps.get(tap, 0)
        lines.append(dac(node0, f"{node0}p {node0}n", code))
        lines.append(dac(node1, f"{node1}p {node1}n", code))
    lines.append(dac("dlev", "thp thn", dlev))
    for name, nodes, code in (("tr0", "tr0p tr0n", trims[0]), ("tr1", "tr1p tr1n", trims[1]),
                              ("tre", "trep tren", trims[2])):
        lines.append(dac(name, nodes, code))
    lines.append("* DAC references")
    for name, current in REFERENCES.items():
        lines.append(f"iir_{name} vcc ir_{name} {current:.4e}")
    for name in ("tr0", "tr1", "tre"):
        lines.append(f"iir_{name} vcc ir_{name} {trim_reference(settings['temp']):.4e}")
    return "\n".join(lines)


def buffered_clock(settings, duty=0.5, lead=0.0):
    """Half-rate clock through clk_buffer; ck0p rises at (2k + 1) UI - lead at the source.

    duty is the high fraction of the source clock, so 0.48 shortens the half cycle from a
    phase-0 sampling edge to the next phase-1 edge.
    """
    period = dfebench.CLOCK_PERIOD
    edge = dfebench.EDGE
    if not 0.3 < duty < 0.7:
        raise ValueError(f"duty {duty} out of range")
    width = duty * period - edge
    start = period / 2 - edge / 2 - lead
    while start < 0:
        start += period
    low = -BUFFER_INPUT_DROP - BUFFER_INPUT_SWING
    high = -BUFFER_INPUT_DROP + BUFFER_INPUT_SWING
    return "\n".join([
        f"* bench clock at {duty * 100:.0f}% duty through 50 ohm into the lane's clock buffer",
        f"vcksp cks_p_src vcc pulse({low:.4f} {high:.4f} {start:.4e} {edge:.3e} {edge:.3e} {width:.4e} {period:.4e})",
        f"vcksn cks_n_src vcc pulse({high:.4f} {low:.4f} {start:.4e} {edge:.3e} {edge:.3e} {width:.4e} {period:.4e})",
        "rcksp cks_p_src cks_p 50",
        "rcksn cks_n_src cks_n 50",
        "xck cks_p cks_n ck0p ck0n vbn vcc 0 clk_buffer",
    ])


def pair_current_vectors():
    names = []
    for first, second in SAVED_PAIRS.values():
        names += [f"@q.xdfe.{first}.qnpn13g2[ic]", f"@q.xdfe.{second}.qnpn13g2[ic]"]
    return names


def summer_input(settings, bits, amplitude, levels=None, lead=INPUT_LEAD):
    """The summer input driven directly, as CTLE2 would drive it.

    levels, if given, holds the differential input of every bit (volts) in place of
    +-amplitude / 2, so that a bench can build a post-cursor into the input.
    """
    common = settings["vcc"] - INPUT_COMMON_MODE_DROP
    if levels is None:
        high, low = common + amplitude / 4, common - amplitude / 4
        return "\n".join([
            "* summer input, as CTLE2 would drive it",
            dfebench.pwl_bits("sig", "inp", "inn", bits, UI, high, low, delay=-0.5 * UI - lead),
        ])
    return "\n".join([
        "* summer input with a post-cursor, as CTLE2 would drive it",
        dfebench.pwl_levels("sig", "inp", "inn", levels, UI, common, delay=-0.5 * UI - lead),
    ])


def front_end_input(settings, bits, amplitude, lead=INPUT_LEAD):
    """Pads, CTLE1 and CTLE2 at code 0 ahead of the summer, the source DC-coupled at the centre tap."""
    half = amplitude / 4
    return "\n".join([
        "* line source about the termination centre tap, 50 ohm a side",
        dfebench.pwl_bits("line", "pad_p", "pad_n", bits, UI, half, -half, delay=-0.5 * UI - lead)
        .replace("_src 0 pwl", "_src vct pwl"),
        "xinput pad_p pad_n vct vcc 0 rx_input",
        "xctle1 pad_p pad_n c1p c1n 0 0 0 vbn vbnh 0 vcc 0 ctle1",
        "xctle2 c1p c1n inp inn 0 0 0 vbn vbnh 0 vcc 0 ctle2",
    ])


def deck(settings, header, bits, amplitude, taps, dlev=0, trims=(0, 0, 0),
         stop=None, step=0.25e-12, raw_name="core.raw", extra_save=(), front_end=False, save_all=False,
         clock_buffer=False, duty=0.5, clock_lead=0.0, levels=None, input_lead=INPUT_LEAD):
    """taps: {'h1': code, ...} applied to both phases, dlev and trims codes; amplitude: peak-to-peak
    input difference, volts.

    With clock_buffer the clock comes through the lane's clk_buffer at the given duty,
    its source advanced by clock_lead so that the buffered edges land near the bits'
    sampling instants.
    """
    if stop is None:
        stop = (len(bits) + 1) * UI
    circuits = ["dfe_core", "cml_latch", "err_latch", "idac"]
    if clock_buffer:
        circuits.append("clk_buffer")
        clock = buffered_clock(settings, duty, clock_lead)
    else:
        clock = dfebench.clock_lines(settings)
    if front_end:
        circuits += ["rx_input", "ctle1", "ctle2"]
        source = front_end_input(settings, bits, amplitude, lead=input_lead)
    else:
        source = summer_input(settings, bits, amplitude, levels=levels, lead=input_lead)
    lines = [
        "* DFE core with L2, L3 and the error latch",
        f".include {header}",
        dfebench.circuit_includes(circuits),
        dfebench.supply_lines(),
        dfebench.bias_lines(),
        clock,
        source,
        "vmute mute_h 0 0",
        "* core, retimers as in the lane",
        "xdfe inp inn mute_h ck0p ck0n s0p s0n s1p s1n d0p d0n d1p d1n",
        "+ l2_0p l2_0n l2_1p l2_1n l3_0p l3_0n l3_1p l3_1n",
        "+ t1_0p t1_0n t1_1p t1_1n t2_0p t2_0n t2_1p t2_1n t3_0p t3_0n t3_1p t3_1n",
        "+ tr0p tr0n tr1p tr1n vbn vbnh vcc 0 dfe_core",
        "xl2_0 d0p d0n ck0p ck0n l2_0p l2_0n vbn vcc 0 cml_latch",
        "xl3_0 l2_0p l2_0n ck0n ck0p l3_0p l3_0n vbn vcc 0 cml_latch",
        "xl2_1 d1p d1n ck0n ck0p l2_1p l2_1n vbn vcc 0 cml_latch",
        "xl3_1 l2_1p l2_1n ck0p ck0n l3_1p l3_1n vbn vcc 0 cml_latch",
        "* demultiplexer inputs on L3",
        "xdm0 l3_0p l3_0n ck0p ck0n dm0p dm0n vbn vcc 0 cml_latch",
        "xdm1 l3_1p l3_1n ck0p ck0n dm1p dm1n vbn vcc 0 cml_latch",
        "* error latch on s0, the subsampler input estimated as one latch",
        "xerr s0p s0n ck0n ck0p ep en thp thn trep tren vbn vbnh vcc 0 err_latch",
        "xsub ep en ck0p ck0n sbp sbn vbn vcc 0 cml_latch",
        dac_lines(settings, taps, dlev, trims),
    ]
    saved = ["v(ck0p)", "v(ck0n)", "v(inp)", "v(inn)", "v(s0p)", "v(s0n)", "v(s1p)", "v(s1n)",
             "v(d0p)", "v(d0n)", "v(d1p)", "v(d1n)", "v(l2_0p)", "v(l2_0n)", "v(l2_1p)", "v(l2_1n)",
             "v(l3_0p)", "v(l3_0n)", "v(l3_1p)", "v(l3_1n)", "v(ep)", "v(en)", "i(vvcc)"]
    saved += pair_current_vectors() + list(extra_save)
    lines += [
        ".options method=gear",
        (".save all" + "".join(f"\n.save {name}" for name in extra_save)) if save_all
        else f".save {' '.join(saved)}",
        f".tran {step:.3e} {stop:.4e} 0 {step:.3e}",
        ".control",
        "set filetype=binary",
        "run",
        f"write {raw_name}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def differential(raw, name):
    return raw[f"v({name}p)"] - raw[f"v({name}n)"]


def pair_current(raw, phase, tap):
    first, second = SAVED_PAIRS[(phase, tap)]
    return raw[f"i(@q.xdfe.{first}.qnpn13g2[ic])"] - raw[f"i(@q.xdfe.{second}.qnpn13g2[ic])"]
