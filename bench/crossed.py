#!/usr/bin/env python3
"""Each block's shortest bench once at every crossed case, one ngspice run at a time."""
import argparse
import json
import pathlib
import re
import subprocess
import sys

import numpy as np

import ctle_ac
import kit

ROOT = kit.ROOT
BENCH = ROOT / "bench"

# limits as the benches and their pages hold them at the locked corners
RETURN_LOSS_MIN_DB = 8.0
VCE_MIN, VCE_MAX = 0.3, 1.5
TAIL_MIN, TAIL_MAX = 0.25, 1.2
CTLE_BANDWIDTH_MIN = 12e9
CTLE_TOP_BOOST_MIN_DB = 14.0
CTLE1_DC_RANGE_DB = (-6.0, 0.0)
CLOCK_TO_Q_MAX_PS = 15.0
H1_LOOP_MAX_PS = 56.25
LV_RATING = 1.32
DUTY_RANGE = (0.45, 0.55)
BIAS_VCC_MAX_UA = 3000.0
BIAS_VDD_MAX_UA = 2000.0


class ResultError(RuntimeError):
    pass


def value(output, name):
    """The number after 'name = ' in a bench's output; exactly one such line must be there."""
    found = re.findall(rf"^{re.escape(name)} = (\S+)", output, re.M)
    if len(found) != 1:
        raise ResultError(f"{name}: {len(found)} lines in the output, expected one")
    try:
        return float(found[0])
    except ValueError as error:
        raise ResultError(f"{name}: {found[0]!r} is not a number") from error


def line_numbers(output, pattern):
    """The numbers in the one output line that matches pattern."""
    found = [match for match in re.finditer(pattern, output, re.M)]
    if len(found) != 1:
        raise ResultError(f"{len(found)} lines match {pattern!r}, expected one")
    return [float(group) for group in found[0].groups()]


def read_json(path):
    path = pathlib.Path(path)
    if not path.exists():
        raise ResultError(f"{path} missing")
    return json.loads(path.read_text())


# judges: each takes the bench output and its folder and gives (passed, figure)

def judge_input(output, folder, case):
    loss = value(output, "return_loss_db")
    return loss >= RETURN_LOSS_MIN_DB, f"return loss {loss:.2f} dB (at least {RETURN_LOSS_MIN_DB:g})"


def judge_ctle_op(output, folder, case):
    vce_low, vce_high, tail_low, tail_high = line_numbers(
        output, r"^HBT Vce (\S+) to (\S+) V, tail nodes (\S+) to (\S+) V$")
    passed = VCE_MIN <= vce_low and vce_high <= VCE_MAX and TAIL_MIN <= tail_low and tail_high <= TAIL_MAX
    return passed, (f"Vce {vce_low:.3f} to {vce_high:.3f} V ({VCE_MIN:g} to {VCE_MAX:g}), "
                    f"tail nodes {tail_low:.3f} to {tail_high:.3f} V ({TAIL_MIN:g} to {TAIL_MAX:g})")


def judge_ctle_ac(output, folder, case):
    path = pathlib.Path(folder) / f"ctle_ac_{case}.npz"
    if not path.exists():
        raise ResultError(f"{path} missing")
    table = np.load(path)
    freq, gain, first = table["freq"], table["gain"], table["gain_ctle1"]
    codes = gain.shape[0]
    bandwidth = min(ctle_ac.bandwidth_hz(freq, gain[i, j]) for i in range(codes) for j in range(codes))
    low = ctle_ac.boost_db(freq, gain[0, 0])
    top = ctle_ac.boost_db(freq, gain[-1, -1])
    dc = 20 * np.log10(np.abs(first[:, :, 0]))
    passed = (bandwidth >= CTLE_BANDWIDTH_MIN and top >= CTLE_TOP_BOOST_MIN_DB
              and CTLE1_DC_RANGE_DB[0] <= dc.min() and dc.max() <= CTLE1_DC_RANGE_DB[1])
    return passed, (f"boost at 8 GHz {low:.1f} dB (codes 0, 0) to {top:.1f} dB (7, 7, at least "
                    f"{CTLE_TOP_BOOST_MIN_DB:g}), lowest bandwidth {bandwidth / 1e9:.1f} GHz (at least "
                    f"{CTLE_BANDWIDTH_MIN / 1e9:g}), ctle1 DC gain {dc.min():.2f} to {dc.max():.2f} dB")


def judge_latch(output, folder, case):
    delay = value(output, "clock_to_q_ps")
    swing = value(output, "output_swing_mv_diff")
    return delay <= CLOCK_TO_Q_MAX_PS, f"clock-to-Q {delay:.2f} ps (at most {CLOCK_TO_Q_MAX_PS:g}), {swing:.0f} mV"


def judge_pulse(output, folder, case):
    taps = value(output, "taps_at_1_2_3_ui")
    decisions = value(output, "l1_decisions_right")
    passed = taps == 1 and decisions == 1
    return passed, (f"taps at 1, 2 and 3 UI: {'yes' if taps == 1 else 'no'}, "
                    f"L1 decisions right: {'yes' if decisions == 1 else 'no'}")


ERROR_ROW = (r"^\s*(\d+)\s+(\d+)\s+([0-9.]+)\s+(\d+)/(\d+)\s+(\d+)/(\d+)"
             r"\s+(-?[0-9.]+)\s+(-?[0-9.]+)\s*$")


def judge_errlevel(output, folder, case):
    """With the corner's own h1 and dLev codes both on, every one after a one is cleared and no one
    after a zero; the other three pairs leave every one an error one; every margin is positive. The
    table is judged here and must agree with the bench's own verdict."""
    h1, dlev = int(value(output, "h1_code")), int(value(output, "dlev_code"))
    rows = {}
    for match in re.finditer(ERROR_ROW, output, re.M):
        groups = match.groups()
        codes = (int(groups[0]), int(groups[1]))
        if codes in rows:
            raise ResultError(f"error table holds code pair {codes} twice")
        rows[codes] = tuple(float(group) for group in groups[3:])
    if sorted(rows) != sorted([(0, 0), (0, dlev), (h1, 0), (h1, dlev)]):
        raise ResultError(f"error table holds code pairs {sorted(rows)}, codes {h1}, {dlev}")
    passed = True
    for codes, (after_one, ones, after_zero, zeros, margin_one, margin_zero) in rows.items():
        expected_after_one = 0 if codes == (h1, dlev) else ones
        passed &= after_one == expected_after_one and after_zero == zeros and min(margin_one, margin_zero) > 0
    if passed != (value(output, "error_decisions_right") == 1):
        raise ResultError("error table and error_decisions_right disagree")
    after_one, ones, after_zero, zeros, margin_one, margin_zero = rows[(h1, dlev)]
    return passed, (f"h1 {h1}, dLev {dlev}: error ones after a one {after_one:.0f}/{ones:.0f} (0 expected, "
                    f"margin {margin_one:.1f} mV), after a zero {after_zero:.0f}/{zeros:.0f} "
                    f"(margin {margin_zero:.1f} mV)")


def judge_bias(output, folder, case):
    result = read_json(pathlib.Path(folder) / f"bias_{case}.json")
    op, startup = result["op"], result["startup"]
    references = op["references_uA"]
    passed = op["vcc_current_uA"] < BIAS_VCC_MAX_UA and op["vdd_current_uA"] < BIAS_VDD_MAX_UA
    settle = max(entry["settled_1pct_ns"] for entry in startup.values() if isinstance(entry, dict))
    return passed, (f"ir_t1_0 {references['ir_t1_0']:.2f} uA, ir_tr0 {references['ir_tr0']:.2f} uA, "
                    f"vbn {op['vbn_V']:.3f} V, vbnh {op['vbnh_V']:.3f} V, vcc {op['vcc_current_uA']:.0f} uA, "
                    f"start-up within 1% by {settle:.0f} ns")


def judge_idac(output, folder, case):
    result = read_json(pathlib.Path(folder) / f"idac_{case}.json")
    fits = [result[f"codes_{label}"][side] for label in ("h1", "h2", "h3") for side in ("sgn0_outp", "sgn1_outn")]
    dnl = max(fit["dnl_worst_lsb"] for fit in fits)
    inl = max(fit["inl_worst_lsb"] for fit in fits)
    nodes = [result[f"codes_{label}"]["highest_lv_switch_node_V"] for label in ("h1", "h2", "h3")]
    nodes += [entry["highest_lv_switch_node_V"] for entry in result["compliance_h1"].values()
              if isinstance(entry, dict)]
    settling = result["settling_h1"]
    passed = dnl < 1 and max(nodes) < LV_RATING
    return passed, (f"h1 full scale {result['codes_h1']['sgn0_outp']['full_scale_uA']:.1f} uA, worst DNL "
                    f"{dnl:.3f} LSB (under 1), INL {inl:.2f} LSB, highest lv switch node {max(nodes):.2f} V "
                    f"(under {LV_RATING:g}), settling {settling['settle_half_lsb_up_ps'] / 1e3:.2f} / "
                    f"{settling['settle_half_lsb_down_ps'] / 1e3:.2f} ns")


def judge_lvl_shift(output, folder, case):
    entry = read_json(pathlib.Path(folder) / f"lvl_shift_{case}.json")[case]
    delays = [entry[name] for name in entry if name.startswith("delay_")]
    return bool(entry["full_swing"]), (f"both outputs within 5% of each rail: "
                                       f"{'yes' if entry['full_swing'] else 'no'}, delays "
                                       f"{min(delays):.0f} to {max(delays):.0f} ps")


def judge_clocktree(output, folder, case):
    streams = re.findall(r"^phase (\d): (\d+) bits demultiplexed without error, first bit is phase bit (\d+)$",
                         output, re.M)
    if sorted(phase for phase, _, _ in streams) != ["0", "1"]:
        raise ResultError("the tree output lacks one phase's stream")
    duty, rise, fall = line_numbers(
        output, r"^k0\s+period .* duty\s+(\S+) %.*single 20-80 rise\s+(\S+) fall\s+(\S+) ps")
    margins = dict((name, (float(setup), float(hold))) for name, setup, hold in re.findall(
        r"^margin (\S+)\s+setup\s+(\S+) ps\s+hold\s+(\S+) ps$", output, re.M))
    bits = ", ".join(f"{count}" for _, count, _ in sorted(streams))
    return True, (f"{bits} bits a phase in order at one offset, k0 duty {duty:.2f}%, single-ended edges "
                  f"{max(rise, fall):.1f} ps, stage 1 phase 0 hold {margins['stage1_0'][1]:.1f} ps, "
                  f"phase 1 setup {margins['stage1_1'][0]:.1f} ps")


def judge_converter(output, folder, case):
    (duty,) = line_numbers(output, r"^clk2g duty cycle\s+(\S+) %$")
    setup, hold = line_numbers(output, r"^din setup / hold\s+(\S+) / (\S+) ps$")
    gate_low, gate_high = line_numbers(output, r"^pair gates\s+(\S+) to (\S+) V$")
    clock, data = line_numbers(output, r"^delay, clock / data\s+(\S+) / (\S+) ps$")
    duty /= 100
    passed = DUTY_RANGE[0] <= duty <= DUTY_RANGE[1] and setup > 0 and hold > 0 and gate_high <= LV_RATING
    return passed, (f"clk2g duty {duty * 100:.1f}% ({DUTY_RANGE[0] * 100:g} to {DUTY_RANGE[1] * 100:g}), "
                    f"setup / hold {setup:.0f} / {hold:.0f} ps, delay clock / data {clock:.0f} / {data:.0f} ps, "
                    f"pair gates {gate_low:.3f} to {gate_high:.3f} V")


def judge_h1loop(output, folder, case):
    loop = value(output, "h1_loop_ps")
    errors = re.findall(r"^h1_decision_errors = (\d+)", output, re.M)
    if len(errors) != 1:
        raise ResultError("no h1_decision_errors line")
    wrong = int(errors[0])
    untimed = "loops not timed" in output
    passed = loop <= H1_LOOP_MAX_PS and wrong == 0 and not untimed
    return passed, (f"loop {loop:.1f} ps (at most {H1_LOOP_MAX_PS}), {wrong} wrong decisions"
                    + (", some loops not timed" if untimed else ""))


def dfe(script):
    return lambda case, folder: [str(BENCH / "dfe" / script), "--corner", case, "--dir", folder]


def dac(name):
    return lambda case, folder: [str(BENCH / "dac" / "run.py"), name, "--corner", case, "--build", folder]


# block, cell, bench, command, judge
BLOCKS = [
    ("input", "rx_input", "input.sp return loss",
     lambda case, folder: [str(BENCH / "kit.py"), str(BENCH / "input.sp"), "--corner", case, "--dir", folder],
     judge_input),
    ("ctle_op", "ctle1, ctle2", "ctle_op.py operating point, idle and full input",
     lambda case, folder: [str(BENCH / "ctle_op.py"), "--case", case, "--build", folder], judge_ctle_op),
    ("ctle_ac", "ctle1, ctle2", "ctle_ac.py, 64 code pairs",
     lambda case, folder: [str(BENCH / "ctle_ac.py"), "--corner", case, "--build", folder], judge_ctle_ac),
    ("latch", "cml_latch", "dfe/latch.py clock-to-Q", dfe("latch.py"), judge_latch),
    ("pulse", "dfe_core", "dfe/pulse.py isolated pulse", dfe("pulse.py"), judge_pulse),
    ("errlevel", "err_latch", "dfe/errlevel.py error decisions", dfe("errlevel.py"), judge_errlevel),
    ("bias", "bias", "dac/run.py bias", dac("bias"), judge_bias),
    ("idac", "idac", "dac/run.py idac", dac("idac"), judge_idac),
    ("lvl_shift", "lvl_shift", "dac/run.py lvl_shift", dac("lvl_shift"), judge_lvl_shift),
    ("converter", "cml2cmos", "cmos/converter.py",
     lambda case, folder: [str(BENCH / "cmos" / "converter.py"), "--corner", case, "--dir", folder],
     judge_converter),
    ("clocktree", "clk_buffer, cml_div2, cml_demux12", "clocks/clocktree.py, 88 bits a phase",
     lambda case, folder: [str(BENCH / "clocks" / "clocktree.py"), "--corner", case, "--dir", folder],
     judge_clocktree),
    ("h1loop", "dfe_core", "dfe/h1loop.py h1 loop", dfe("h1loop.py"), judge_h1loop),
]


def run_one(block, case, build):
    name, cell, bench, command, judge = next(entry for entry in BLOCKS if entry[0] == block)
    folder = (pathlib.Path(build) / case / name).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    result = subprocess.run([sys.executable, *command(case, str(folder))], capture_output=True, text=True,
                            cwd=ROOT)
    output = result.stdout + result.stderr
    (folder / "bench.out").write_text(output)
    entry = {"block": name, "cell": cell, "bench": bench, "case": case,
             "run": str(folder.relative_to(ROOT)) if folder.is_relative_to(ROOT) else str(folder)}
    if result.returncode != 0:
        last = [line for line in output.strip().splitlines() if line.strip()]
        entry.update(passed=False, figure=f"bench stopped: {last[-1] if last else 'no output'}")
        return entry
    try:
        passed, figure = judge(result.stdout, folder, case)
    except (ResultError, KeyError, ctle_ac.ResponseError) as error:
        passed, figure = False, f"no figure: {error}"
    entry.update(passed=bool(passed), figure=figure)
    return entry


def table(results, cases):
    lines = ["| Block | Bench | " + " | ".join(cases) + " |", "|---" * (len(cases) + 2) + "|"]
    for name, cell, bench, _, _ in BLOCKS:
        cells = []
        for case in cases:
            entry = results.get(f"{name}/{case}")
            if entry is None:
                cells.append("not run")
            else:
                cells.append(f"{'pass' if entry['passed'] else 'FAIL'}: {entry['figure']}")
        lines.append(f"| `{cell}` | {bench} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", default=str(ROOT / "build" / "crossed"))
    parser.add_argument("--blocks", nargs="+", choices=[entry[0] for entry in BLOCKS])
    parser.add_argument("--cases", nargs="+", choices=list(kit.CROSSED), default=list(kit.CROSSED))
    parser.add_argument("--table", action="store_true", help="print the table of the stored results only")
    args = parser.parse_args(argv)
    build = pathlib.Path(args.build)
    store = build / "results.json"
    results = json.loads(store.read_text()) if store.exists() else {}
    if not args.table:
        build.mkdir(parents=True, exist_ok=True)
        for block in args.blocks or [entry[0] for entry in BLOCKS]:
            for case in args.cases:
                entry = run_one(block, case, build)
                # a second make crossed on other blocks may have stored results meanwhile
                results = json.loads(store.read_text()) if store.exists() else {}
                results[f"{block}/{case}"] = entry
                store.write_text(json.dumps(results, indent=1) + "\n")
                print(f"{block:10s} {case:18s} {'pass' if entry['passed'] else 'FAIL'}  {entry['figure']}",
                      flush=True)
    text = table(results, list(kit.CROSSED))
    (build / "table.md").write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
