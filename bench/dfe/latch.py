"""cml_latch clock-to-Q at 8 GHz, loaded as L2 in the lane."""
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import dfebench  # noqa: E402
import dfemeasure  # noqa: E402

BITS = [1, 0, 1, 1, 0, 0, 1, 0, 1, 1, 1, 0, 0, 0, 1, 0]


def deck(settings, header):
    bit_time = dfebench.CLOCK_PERIOD
    vcc = settings["vcc"]
    # the driver latch samples on the rising edge of ckn, so its data changes a quarter period ahead
    return "\n".join([
        "* cml_latch clock-to-Q",
        f".include {header}",
        dfebench.circuit_includes(["cml_latch"]),
        dfebench.supply_lines(),
        dfebench.bias_lines(),
        dfebench.clock_lines(settings),
        "* data at level D into a driver latch, as L1 feeds L2",
        dfebench.pwl_bits("data", "din_p", "din_n", BITS, bit_time, vcc, vcc - 0.3, delay=0.1 * bit_time),
        "xdriver din_p din_n ck0n ck0p dp dn vbn vcc 0 cml_latch",
        "* device under test",
        "xdut dp dn ck0p ck0n qp qn vbn vcc 0 cml_latch",
        "* loads: next latch, one tap pair, demultiplexer input",
        "xnext qp qn ck0n ck0p nq1 nq2 vbn vcc 0 cml_latch",
        "xdemux qp qn ck0p ck0n mq1 mq2 vbn vcc 0 cml_latch",
        "xtap_sp sp qp tap_s 0 npn13G2 Nx=1",
        "xtap_sn sn qn tap_s 0 npn13G2 Nx=1",
        "xtap_cp sn qp tap_c 0 npn13G2 Nx=1",
        "xtap_cn sp qn tap_c 0 npn13G2 Nx=1",
        "itap_s tap_s 0 252u",
        "itap_c tap_c 0 0",
        "xrsum_p vcc sp 0 rppd w=2u l=1.27u b=0",
        "xrsum_n vcc sn 0 rppd w=2u l=1.27u b=0",
        "ctap_s tap_s 0 10f",
        "ctap_c tap_c 0 10f",
        ".tran 0.1p 2n 0 0.2p",
        ".control",
        "set filetype=binary",
        "run",
        "write latch.raw v(ck0p) v(ck0n) v(qp) v(qn) v(dp) v(dn) i(vvcc)",
        ".endc",
        ".end",
    ]) + "\n"


def measure(raw):
    time = raw["time"]
    clock = raw["v(ck0p)"] - raw["v(ck0n)"]
    out = raw["v(qp)"] - raw["v(qn)"]
    data = raw["v(dp)"] - raw["v(dn)"]
    settle = time > 0.5e-9
    edges = dfemeasure.crossings(time[settle], clock[settle], direction=+1)
    # only edges where the latched value changes produce a Q edge
    changing = []
    for edge in edges:
        before = np.interp(edge - 0.45 * dfebench.CLOCK_PERIOD, time, out)
        held = np.interp(edge - 2e-12, time, data)
        if np.sign(before) != np.sign(held):
            changing.append(edge)
    if not changing:
        raise dfemeasure.MeasurementError("no clock edge changed the latch output")
    out_edges = dfemeasure.crossings(time, out)
    delays = dfemeasure.delays_after(changing, out_edges, 0.4 * dfebench.CLOCK_PERIOD)
    swing = np.percentile(np.abs(out[settle]), 95)
    return delays, swing


def main(argv=None):
    args, settings = dfebench.corner_from_args(argv)
    run_dir = pathlib.Path(args.dir) / f"latch_{settings['name']}_{settings['temp']:g}C"
    header = dfebench.prepare(run_dir, settings)
    log, cpu = dfebench.run(deck(settings, header), run_dir, "latch")
    raw = dfebench.read_raw(run_dir / "latch.raw")
    delays, swing = measure(raw)
    supply = -np.mean(raw["i(vvcc)"][raw["time"] > 0.5e-9])
    print(f"corner {settings['name']} temp {settings['temp']} vcc {settings['vcc']}")
    print(f"clock_to_q_ps = {delays.max() * 1e12:.2f} (mean {delays.mean() * 1e12:.2f}, {delays.size} edges)")
    print(f"output_swing_mv_diff = {swing * 1e3:.0f}")
    print(f"bench_vcc_current_ma = {supply * 1e3:.2f} (four latches and the bias)")
    print(f"cpu_seconds = {cpu:.1f}")


if __name__ == "__main__":
    main()
