"""Summer gain, tap, trim and threshold steps of the DFE core and error latch, from DC sweeps."""
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import core_bench  # noqa: E402
import dfebench  # noqa: E402
import dfemeasure  # noqa: E402

CODE = 32
CASES = ["base", "h1", "h2", "h3", "trim", "dlev", "trime"]


def deck(settings, header, case):
    vcc = settings["vcc"]
    cm = vcc - core_bench.INPUT_COMMON_MODE_DROP
    kcm = dfebench.clock_common_mode(settings)
    taps = {tap: (CODE if case == tap else 0) for tap in ("h1", "h2", "h3")}
    trims = (CODE if case == "trim" else 0, 0, CODE if case == "trime" else 0)
    dlev = CODE if case == "dlev" else 0
    lines = [
        f"* DFE core DC gains, {case}",
        f".include {header}",
        dfebench.circuit_includes(["dfe_core", "cml_latch", "err_latch", "idac"]),
        dfebench.supply_lines(),
        dfebench.bias_lines(),
        "* static clock: L1 1 transparent, so d1 follows s1",
        f"vckp ck0p 0 {kcm + 0.15:.4f}",
        f"vckn ck0n 0 {kcm - 0.15:.4f}",
        "* differential input about the CTLE2 output common mode",
        "vdiff vd 0 0",
        f"vcm cm 0 {cm:.4f}",
        "einp inp cm vd 0 0.5",
        "einn inn cm vd 0 -0.5",
        "vmute mute_h 0 0",
        "* retimer outputs held at a one",
        "vl2_0p l2_0p 0 {vcc}", "vl2_0n l2_0n 0 {vcc-0.3}",
        "vl2_1p l2_1p 0 {vcc}", "vl2_1n l2_1n 0 {vcc-0.3}",
        "vl3_0p l3_0p 0 {vcc}", "vl3_0n l3_0n 0 {vcc-0.3}",
        "vl3_1p l3_1p 0 {vcc}", "vl3_1n l3_1n 0 {vcc-0.3}",
        "xdfe inp inn mute_h ck0p ck0n s0p s0n s1p s1n d0p d0n d1p d1n",
        "+ l2_0p l2_0n l2_1p l2_1n l3_0p l3_0n l3_1p l3_1n",
        "+ t1_0p t1_0n t1_1p t1_1n t2_0p t2_0n t2_1p t2_1n t3_0p t3_0n t3_1p t3_1n",
        "+ tr0p tr0n tr1p tr1n vbn vbnh vcc 0 dfe_core",
        "xl2_0 d0p d0n ck0p ck0n q20p q20n vbn vcc 0 cml_latch",
        "xl2_1 d1p d1n ck0n ck0p q21p q21n vbn vcc 0 cml_latch",
        "xerr s0p s0n ck0n ck0p ep en thp thn trep tren vbn vbnh vcc 0 err_latch",
        core_bench.dac_lines(settings, taps, dlev, trims),
    ]
    lines += [
        ".save v(vd) v(s0p) v(s0n) v(s1p) v(s1n) v(xerr.pp) v(xerr.pn)",
        # starting at -0.8 V the operating point failed at slow with h1 on; 0.5 V still covers the dLev point
        ".dc vdiff -0.5 0.5 2m",
        ".control",
        "set filetype=binary",
        "run",
        f"write gains_{case}.raw",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def summer_and_h1(raws):
    """Summer gain and h1 LSB at the summer output from the base and h1 sweeps alone."""
    base, h1 = raws["base"], raws["h1"]
    vd = base["v(vd)"]
    s0 = base["v(s0p)"] - base["v(s0n)"]
    middle = np.abs(vd) <= 0.02
    gain = np.polyfit(vd[middle], s0[middle], 1)[0]
    if not 0.2 < gain < 5:
        raise dfemeasure.MeasurementError(f"summer gain {gain:.3f} is implausible")
    shifted = np.interp(0.3, h1["v(vd)"], h1["v(s0p)"] - h1["v(s0n)"])
    lsb = (np.interp(0.3, vd, s0) - shifted) / CODE
    if not lsb > 0:
        raise dfemeasure.MeasurementError("a positive h1 code must lower the summer output")
    return gain, lsb


def analyse(raws):
    base = raws["base"]
    vd = base["v(vd)"]
    s0 = base["v(s0p)"] - base["v(s0n)"]
    middle = np.abs(vd) <= 0.02
    gain = np.polyfit(vd[middle], s0[middle], 1)[0]
    if not 0.2 < gain < 5:
        raise dfemeasure.MeasurementError(f"summer gain {gain:.3f} is implausible")

    def at(raw, level):
        return np.interp(level, raw["v(vd)"], raw["v(s0p)"] - raw["v(s0n)"])

    result = {"summer_gain": gain}
    # taps with every tap input at a one, far from the input's switching point
    for tap in ("h1", "h2"):
        result[f"{tap}_lsb_mv_out"] = (at(base, 0.3) - at(raws[tap], 0.3)) / CODE * 1e3
    result["h3_lsb_mv_out"] = (at(base, 0.3) - at(raws["h3"], 0.3)) / CODE * 1e3
    result["trim_lsb_mv_in"] = (at(base, 0.0) - at(raws["trim"], 0.0)) / CODE / gain * 1e3

    zero = dfemeasure.preamp_zero(base)
    result["dlev_lsb_mv_in"] = (dfemeasure.preamp_zero(raws["dlev"]) - zero) / CODE / gain * 1e3
    result["trime_lsb_mv_in"] = (dfemeasure.preamp_zero(raws["trime"]) - zero) / CODE / gain * 1e3
    result["s0_span_mv"] = (s0.max() - s0.min()) / 2 * 1e3
    return result


def main(argv=None):
    args, settings = dfebench.corner_from_args(argv)
    run_dir = pathlib.Path(args.dir) / f"gains_{settings['name']}_{settings['temp']:g}C_{settings['vcc']:g}V"
    header = dfebench.prepare(run_dir, settings)
    raws = {}
    cpu_total = 0.0
    for case in CASES:
        raws[case], cpu = dfebench.simulate(deck(settings, header, case), run_dir, f"gains_{case}",
                                            f"gains_{case}.raw", args.power_up)
        cpu_total += cpu
    result = analyse(raws)
    print(f"corner {settings['name']} temp {settings['temp']} vcc {settings['vcc']} (schematic)")
    for name, value in result.items():
        print(f"{name} = {value:.3f}")
    print(f"cpu_seconds = {cpu_total:.1f}")


if __name__ == "__main__":
    main()
