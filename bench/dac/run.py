#!/usr/bin/env python3
"""Benches of bias, idac and lvl_shift at one corner; results go to build/dac/."""
import argparse
import json
import pathlib
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
import kit  # noqa: E402
from dac import measure  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
CIRCUITS = ROOT / "circuits"
BUILD = ROOT / "build" / "dac"

REFERENCES = {
    "ir_t1_0": 64e-6, "ir_t1_1": 64e-6, "ir_t2_0": 32e-6, "ir_t2_1": 32e-6,
    "ir_t3_0": 20e-6, "ir_t3_1": 20e-6, "ir_dlev": 64e-6,
    "ir_tr0": 32e-6, "ir_tr1": 32e-6, "ir_tre": 32e-6,
}
PTAT = ("ir_tr0", "ir_tr1", "ir_tre")
EDGE = "15p"
SOURCE_OHMS = 50


def deck_head(title, header, cells):
    lines = [f"* {title}", f".include {header}"]
    lines += [f".include {CIRCUITS / (cell + '.sp')}" for cell in cells]
    lines += ["vvdd vdd 0 {vdd}"]
    return lines


def run_deck(run_dir, name, lines):
    deck = run_dir / f"{name}.sp"
    deck.write_text("\n".join(lines + [".end"]) + "\n")
    log, cpu = kit.run_ngspice(deck, run_dir)
    return log, cpu


def settings_for(corner, vdd=None, vcc=None):
    if corner not in kit.corners() and corner not in kit.CROSSED:
        raise ValueError(f"unknown corner {corner}")
    return kit.corner_settings(corner, vdd=vdd, vcc=vcc)


# bias

def bias_netlist():
    """Bias cell with every DAC reference loaded by a real idac input at code zero."""
    pins = " ".join(f"{name}_m" for name in REFERENCES)
    lines = [
        "vvcc_bias vccb 0 {vcc}",
        "vvcc vcc 0 {vcc}",
        "iiref vcc iref_m 100u",
        "vam_iref iref_m iref 0",
        f"xbias iref vbn vbnh {pins} vccb vdd 0 bias",
        "vdac_out dac_out 0 1.5",
    ]
    for name in REFERENCES:
        lines += [
            f"vam_{name} {name}_m {name}_d 0",
            f"xdac_{name} 0 0 0 0 0 0 0 dac_out dac_out {name}_d vdd vcc 0 idac",
        ]
    lines += [
        "* 200 unit tail gates on vbn and 100 hv unit tail gates on vbnh",
        "vtail tail 0 0.6",
        "xtails tail vbn 0 0 sg13_lv_nmos w=4u l=1u m=200",
        "vtailh tailh 0 1.2",
        "xtailsh tailh vbnh 0 0 sg13_hv_nmos w=8u l=1u m=100",
        "* unit probes at several drain voltages",
    ]
    for volts in (0.25, 0.5, 1.0):
        tag = f"{int(volts * 100):03d}"
        lines += [f"vpr{tag} pr{tag} 0 {volts}",
                  f"xpr{tag} pr{tag} vbn 0 0 sg13_lv_nmos w=4u l=1u ng=1"]
    for volts in (0.5, 1.0, 1.5):
        tag = f"{int(volts * 100):03d}"
        lines += [f"vph{tag} ph{tag} 0 {volts}",
                  f"xph{tag} ph{tag} vbnh 0 0 sg13_hv_nmos w=8u l=1u ng=1"]
    return lines


def run_bias(corner, run_dir):
    run_dir.mkdir(parents=True, exist_ok=True)
    header = kit.prepare(run_dir, settings_for(corner))
    probes = [f"i(vam_{name})" for name in REFERENCES]
    units = ["i(vpr025)", "i(vpr050)", "i(vpr100)", "i(vph050)", "i(vph100)", "i(vph150)"]
    nodes = ["v(iref)", "v(vbn)", "v(vbnh)"]
    lines = deck_head(f"bias operating point, {corner}", header, ["bias", "idac"]) + bias_netlist()
    lines += [".control", "op", "print " + " ".join(probes + units + nodes),
              "print i(vvcc_bias) i(vvdd)", ".endc"]
    log, cpu = run_deck(run_dir, "bias_op", lines)
    values = measure.read_prints(log, probes + units + nodes + ["i(vvcc_bias)", "i(vvdd)"])
    first = {name: values[name][0] for name in values}

    result = {"corner": corner, "cpu_seconds": round(cpu, 1)}
    result["references_uA"] = {name: round(first[f"i(vam_{name})"] * 1e6, 3) for name in REFERENCES}
    result["lv_unit_uA_at_vds"] = {vds: round(-first[probe] * 1e6, 2)
                                   for vds, probe in zip(("0.25", "0.5", "1.0"), units[:3])}
    result["hv_unit_uA_at_vds"] = {vds: round(-first[probe] * 1e6, 2)
                                   for vds, probe in zip(("0.5", "1.0", "1.5"), units[3:])}
    result["iref_pin_V"] = round(first["v(iref)"], 4)
    result["vbn_V"] = round(first["v(vbn)"], 4)
    result["vbnh_V"] = round(first["v(vbnh)"], 4)
    result["vcc_current_uA"] = round(-first["i(vvcc_bias)"] * 1e6, 1)
    result["vdd_current_uA"] = round(-first["i(vvdd)"] * 1e6, 3)
    for name, nominal in REFERENCES.items():
        if name in PTAT:
            continue
        if abs(result["references_uA"][name] * 1e-6 / nominal - 1) > 0.5:
            raise RuntimeError(f"{name} far off nominal: {result['references_uA'][name]} uA")
    return result


def run_bias_temperature(run_dir):
    run_dir.mkdir(parents=True, exist_ok=True)
    header = kit.prepare(run_dir, settings_for("tt"))
    names = list(REFERENCES)
    vectors = [f"i(vam_{name})" for name in names] + ["v(vbn)", "v(vbnh)", "i(vvcc_bias)"]
    lines = deck_head("bias over temperature, tt", header, ["bias", "idac"]) + bias_netlist()
    lines += [".control", "dc temp -40 105 5",
              "wrdata bias_temp.dat " + " ".join(vectors), ".endc"]
    _, cpu = run_deck(run_dir, "bias_temp", lines)
    temps, columns = measure.read_wrdata(run_dir / "bias_temp.dat", len(vectors))
    table = dict(zip(vectors, columns))

    result = {"cpu_seconds": round(cpu, 1), "temperatures_C": [float(temp) for temp in temps[[0, -1]]]}
    fits = {}
    for name in PTAT:
        fits[name] = measure.ptat_fit(temps, table[f"i(vam_{name})"])
    result["ptat"] = {name: {"slope_nA_per_K": round(fit["slope"] * 1e9, 2),
                             "at_25C_uA": round(fit["at_reference"] * 1e6, 3),
                             "zero_current_K": round(fit["zero_kelvin"], 1),
                             "relative_slope_ppm_per_K": round(fit["relative_slope"] * 1e6),
                             "worst_residual_nA": round(fit["worst_residual"] * 1e9, 1)}
                      for name, fit in fits.items()}
    result["range_uA"] = {name: [round(float(table[f"i(vam_{name})"].min()) * 1e6, 3),
                                 round(float(table[f"i(vam_{name})"].max()) * 1e6, 3)]
                          for name in names}
    result["at_ends_uA"] = {name: [round(float(table[f"i(vam_{name})"][0]) * 1e6, 3),
                                   round(float(table[f"i(vam_{name})"][-1]) * 1e6, 3)]
                            for name in names}
    result["vbn_V"] = [round(float(table["v(vbn)"][0]), 4), round(float(table["v(vbn)"][-1]), 4)]
    result["vbnh_V"] = [round(float(table["v(vbnh)"][0]), 4), round(float(table["v(vbnh)"][-1]), 4)]
    return result


def run_bias_startup(corner, run_dir):
    """Supplies ramp from zero in 200 ns; every reference must reach its operating point."""
    run_dir.mkdir(parents=True, exist_ok=True)
    header = kit.prepare(run_dir, settings_for(corner))
    lines = deck_head(f"bias start-up, {corner}", header, ["bias", "idac"])
    lines = [line for line in lines if not line.startswith("vvdd")]
    lines += [line.replace("{vcc}", "pwl(0 0 200n {vcc})") for line in bias_netlist()]
    lines.insert(3, "vvdd vdd 0 pwl(0 0 200n {vdd})")
    probes = [f"i(vam_{name})" for name in ("ir_t1_0", "ir_tr0")]
    lines += [".control", "tran 2n 1.5u 0 5n", "wrdata bias_startup.dat " + " ".join(probes), ".endc"]
    _, cpu = run_deck(run_dir, "bias_startup", lines)
    time, columns = measure.read_wrdata(run_dir / "bias_startup.dat", len(probes))
    result = {"cpu_seconds": round(cpu, 1)}
    for name, column in zip(probes, columns):
        final = float(numpy.mean(column[time > 1.4e-6]))
        result[name] = {"final_uA": round(final * 1e6, 3),
                        "settled_1pct_ns": round(measure.settling_time(time, column, 0.0, final, 0.01 * abs(final)) * 1e9, 1)}
    return result


# idac

def idac_netlist(iref, out_volts="1.5"):
    return [
        "vvcc vcc 0 {vcc}",
        f"iiref vcc iref {iref}",
        f"vop outp 0 {out_volts}",
        f"von outn 0 {out_volts}",
        "xdac b0 b1 b2 b3 b4 b5 sgn outp outn iref vdd vcc 0 idac",
    ] + [f"vb{bit} b{bit} 0 0" for bit in range(6)] + ["vsgn sgn 0 0"]


def code_alters(code, sign, vdd):
    lines = [f"alter vb{bit} dc={vdd if code >> bit & 1 else 0}" for bit in range(6)]
    lines.append(f"alter vsgn dc={vdd if sign else 0}")
    return lines


def run_idac_codes(corner, run_dir, iref):
    run_dir.mkdir(parents=True, exist_ok=True)
    settings = settings_for(corner)
    header = kit.prepare(run_dir, settings)
    lines = deck_head(f"idac code sweep, {corner}", header, ["idac"]) + idac_netlist(iref)
    lines.append(".control")
    for sign in (0, 1):
        for code in range(64):
            lines += code_alters(code, sign, settings["vdd"])
            lines += ["op", "print i(vop) i(von) v(xdac.sum) v(xdac.cp) v(xdac.cn) i(vvdd)"]
    lines.append(".endc")
    _, cpu = run_deck(run_dir, "idac_codes", lines)
    log = (run_dir / "idac_codes.log").read_text()
    values = measure.read_prints(log, ["i(vop)", "i(von)", "v(xdac.sum)", "v(xdac.cp)", "v(xdac.cn)", "i(vvdd)"])
    if len(values["i(vop)"]) != 128:
        raise RuntimeError(f"expected 128 operating points, found {len(values['i(vop)'])}")
    outp = numpy.array(values["i(vop)"])
    outn = numpy.array(values["i(von)"])
    codes = numpy.arange(64)
    positive = measure.linearity(codes, -outp[:64])
    negative = measure.linearity(codes, -outn[64:])
    leak = max(float(numpy.max(numpy.abs(outn[:64]))), float(numpy.max(numpy.abs(outp[64:]))))
    lv_node = max(max(values[name]) for name in ("v(xdac.sum)", "v(xdac.cp)", "v(xdac.cn)"))
    result = {"corner": corner, "iref_uA": iref * 1e6, "cpu_seconds": round(cpu, 1)}
    for label, fit in (("sgn0_outp", positive), ("sgn1_outn", negative)):
        result[label] = {"full_scale_uA": round(fit["full_scale"] * 1e6, 2),
                         "lsb_uA": round(fit["lsb"] * 1e6, 4),
                         "lsb_over_iref": round(fit["lsb"] / iref, 4),
                         "dnl_worst_lsb": round(fit["dnl_worst"], 4),
                         "inl_worst_lsb": round(fit["inl_worst"], 4)}
    result["off_side_leakage_nA"] = round(leak * 1e9, 3)
    result["highest_lv_switch_node_V"] = round(lv_node, 3)
    result["vdd_current_uA"] = round(float(numpy.max(numpy.abs(values["i(vvdd)"]))) * 1e6, 4)
    return result


def run_idac_compliance(corner, run_dir, iref):
    run_dir.mkdir(parents=True, exist_ok=True)
    settings = settings_for(corner)
    header = kit.prepare(run_dir, settings)
    vcc = settings["vcc"]
    lines = deck_head(f"idac output compliance, {corner}", header, ["idac"]) + idac_netlist(iref)
    lines.append(".control")
    cases = [(63, 0, "vop"), (63, 1, "von"), (1, 0, "vop"), (0, 0, "vop")]
    for index, (code, sign, source) in enumerate(cases):
        lines += code_alters(code, sign, settings["vdd"])
        lines += [f"dc {source} 1.2 {vcc} 0.025",
                  f"wrdata compliance{index}.dat i({source}) v(xdac.sum) v(xdac.cp) v(xdac.cn)"]
    lines.append(".endc")
    _, cpu = run_deck(run_dir, "idac_compliance", lines)
    result = {"corner": corner, "cpu_seconds": round(cpu, 1), "range_V": [1.2, vcc]}
    for index, (code, sign, _) in enumerate(cases):
        volts, (current, total, source_p, source_n) = measure.read_wrdata(run_dir / f"compliance{index}.dat", 4)
        current = -current
        at_15 = float(numpy.interp(1.5, volts, current))
        entry = {"at_1.5V_uA": round(at_15 * 1e6, 3),
                 "min_uA": round(float(current.min()) * 1e6, 3),
                 "max_uA": round(float(current.max()) * 1e6, 3),
                 "highest_lv_switch_node_V": round(float(max(total.max(), source_p.max(), source_n.max())), 3)}
        if code:
            entry["spread_pct"] = round(float(numpy.ptp(current) / at_15 * 100), 3)
        result[f"code{code}_sgn{sign}"] = entry
    return result


def run_idac_settling(corner, run_dir, iref):
    """Full-scale code steps up and down into a 1.5 V node with 100 fF."""
    run_dir.mkdir(parents=True, exist_ok=True)
    settings = settings_for(corner)
    header = kit.prepare(run_dir, settings)
    up, down, stop = 0.5e-9, 8.5e-9, 16.5e-9
    lines = deck_head(f"idac full-scale step, {corner}", header, ["idac"])
    lines += ["vvcc vcc 0 {vcc}", f"iiref vcc iref {iref}",
              "* summer node stand-in: 1.5 V behind 100 ohm with 100 fF",
              "vload load 0 1.5", "rload load outp 100", "cload outp 0 100f",
              "von outn 0 1.5",
              "xdac b0 b1 b2 b3 b4 b5 sgn outp outn iref vdd vcc 0 idac",
              "vsgn sgn 0 0"]
    for bit in range(6):
        lines += [f"vcode{bit} code{bit} 0 pwl(0 0 {up} 0 {up + 15e-12} {{vdd}} {down} {{vdd}} {down + 15e-12} 0)",
                  f"rcode{bit} code{bit} b{bit} {SOURCE_OHMS}"]
    lines += [".control", f"tran 2p {stop} 0 2p", "wrdata idac_step.dat i(vload)", ".endc"]
    _, cpu = run_deck(run_dir, "idac_step", lines)
    time, (current,) = measure.read_wrdata(run_dir / "idac_step.dat", 1)
    current = -current
    high = float(numpy.mean(current[(time > down - 0.3e-9) & (time < down)]))
    low = float(numpy.mean(current[time > stop - 0.3e-9]))
    lsb = (high - low) / 63
    half_lsb = 0.5 * lsb
    rising = measure.settling_time(time[time < down], current[time < down], up, high, half_lsb)
    falling = measure.settling_time(time, current, down, low, half_lsb)
    return {"corner": corner, "cpu_seconds": round(cpu, 1),
            "full_scale_uA": round((high - low) * 1e6, 2),
            "settle_half_lsb_up_ps": round(rising * 1e12, 1),
            "settle_half_lsb_down_ps": round(falling * 1e12, 1)}


# lvl_shift

def run_lvl_shift(label, corner, run_dir, vdd=None, vcc=None):
    run_dir.mkdir(parents=True, exist_ok=True)
    settings = settings_for(corner, vdd=vdd, vcc=vcc)
    header = kit.prepare(run_dir, settings)
    rise, fall, stop = 0.5e-9, 5.0e-9, 10.0e-9
    lines = deck_head(f"lvl_shift, {label}", header, ["lvl_shift"])
    lines += ["vvcc vcc 0 {vcc}",
              f"vin drive 0 pwl(0 0 {rise} 0 {rise + 15e-12} {{vdd}} {fall} {{vdd}} {fall + 15e-12} 0)",
              f"rin drive in {SOURCE_OHMS}",
              "xls in out outb vdd vcc 0 lvl_shift",
              "* next stage: CTLE bank switch gates and the summer mute switch",
              "xload_out 0 out 0 0 sg13_hv_nmos w=4u l=0.45u m=6",
              "xload_outb 0 outb 0 0 sg13_hv_nmos w=4u l=0.45u m=6",
              ".control", f"tran 2p {stop}",
              "wrdata lvl_shift.dat v(in) v(out) v(outb) i(vvcc) i(vvdd)", ".endc"]
    _, cpu = run_deck(run_dir, "lvl_shift", lines)
    time, (vin, out, outb, ivcc, ivdd) = measure.read_wrdata(run_dir / "lvl_shift.dat", 5)
    vdd_value, vcc_value = settings["vdd"], settings["vcc"]
    in_rise = measure.crossing(time, vin, vdd_value / 2, True)
    in_fall = measure.crossing(time, vin, vdd_value / 2, False, after=in_rise)
    out_rise = measure.crossing(time, out, vcc_value / 2, True, after=in_rise)
    out_fall = measure.crossing(time, out, vcc_value / 2, False, after=in_fall)
    outb_fall = measure.crossing(time, outb, vcc_value / 2, False, after=in_rise)
    outb_rise = measure.crossing(time, outb, vcc_value / 2, True, after=in_fall)

    def window(signal, end):
        return float(numpy.mean(signal[(time > end - 0.3e-9) & (time < end)]))

    levels = {"out_high": window(out, fall), "outb_low": window(outb, fall),
              "out_low": window(out, stop), "outb_high": window(outb, stop)}
    ok = (levels["out_high"] > 0.95 * vcc_value and levels["outb_high"] > 0.95 * vcc_value
          and levels["out_low"] < 0.05 * vcc_value and levels["outb_low"] < 0.05 * vcc_value)
    static = max(abs(window(ivcc, fall)), abs(window(ivcc, stop)))
    static_vdd = max(abs(window(ivdd, fall)), abs(window(ivdd, stop)))
    return {"label": label, "corner": corner, "vdd": vdd_value, "vcc": vcc_value,
            "temp": settings["temp"], "cpu_seconds": round(cpu, 1),
            "delay_in_rise_to_out_rise_ps": round((out_rise - in_rise) * 1e12, 1),
            "delay_in_fall_to_out_fall_ps": round((out_fall - in_fall) * 1e12, 1),
            "delay_in_rise_to_outb_fall_ps": round((outb_fall - in_rise) * 1e12, 1),
            "delay_in_fall_to_outb_rise_ps": round((outb_rise - in_fall) * 1e12, 1),
            "levels_V": {name: round(value, 4) for name, value in levels.items()},
            "full_swing": ok,
            "static_vcc_nA": round(static * 1e9, 2),
            "static_vdd_nA": round(static_vdd * 1e9, 2)}


LVL_CASES = {
    "tt": ("tt", None, None), "slow": ("slow", None, None), "fast": ("fast", None, None),
    "slow_in1.14_out2.625": ("slow", 1.14, 2.625), "fast_in1.14_out2.625": ("fast", 1.14, 2.625),
    "slow_in1.26_out2.375": ("slow", 1.26, 2.375), "fast_in1.26_out2.375": ("fast", 1.26, 2.375),
}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["bias", "idac", "lvl_shift"])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--build", default=str(BUILD))
    args = parser.parse_args()
    build = pathlib.Path(args.build).resolve()
    corner = args.corner

    if args.bench == "bias":
        result = {"op": run_bias(corner, build / "bias" / corner),
                  "startup": run_bias_startup(corner, build / "bias" / corner)}
        if corner == "tt":
            result["temperature"] = run_bias_temperature(build / "bias" / "tt_temp")
    elif args.bench == "idac":
        run_dir = build / "idac" / corner
        result = {"compliance_h1": run_idac_compliance(corner, run_dir, 64e-6),
                  "settling_h1": run_idac_settling(corner, run_dir, 64e-6)}
        for label, iref in (("h1", 64e-6), ("h2", 32e-6), ("h3", 20e-6)):
            result[f"codes_{label}"] = run_idac_codes(corner, build / "idac" / corner / label, iref)
    else:
        cases = {name: case for name, case in LVL_CASES.items() if case[0] == corner}
        if corner in kit.CROSSED:
            cases = {corner: (corner, None, None)}
        result = {name: run_lvl_shift(name, case[0], build / "lvl_shift" / name, vdd=case[1], vcc=case[2])
                  for name, case in cases.items()}
        failed = [name for name, entry in result.items() if not entry["full_swing"]]
        if failed:
            raise SystemExit(f"lvl_shift did not switch rail to rail: {', '.join(failed)}")

    target = build / f"{args.bench}_{corner}.json"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(json.dumps(result, indent=1) + "\n")
    print(json.dumps(result, indent=1))


if __name__ == "__main__":
    main()
