"""Divider chain start from a supply ramp, without an operating point."""
import argparse
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import kit  # noqa: E402
import rawfile  # noqa: E402
import clockmeasure as cm  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
CLOCK_START = 500e-12
STOP = 2.6e-9

# vbn comes from an ideal source here: 100 uA into the gates of every tail takes tens of
# nanoseconds to charge, and the question is whether the dividers leave their symmetric state.
DECK = """* cml_div2 chain started from a supply ramp
.include {header}
.include {root}/circuits/clk_buffer.sp
.include {root}/circuits/cml_div2.sp
.include {root}/circuits/cml_latch.sp
vcc vcc 0 PWL(0 0 300p {{vcc}})
vbias vbn 0 {vbn}
vckp ckp_src vcc PULSE(-0.45 -0.15 {start}p 15p 15p 47.5p 125p)
vckn ckn_src vcc PULSE(-0.15 -0.45 {start}p 15p 15p 47.5p 125p)
rckp ckp_src ckp 50
rckn ckn_src ckn 50
xck ckp ckn kp kn vbn vcc 0 clk_buffer
xdiv4 kp kn k4p k4n k4dp k4dn vbn vcc 0 cml_div2
xdiv2 k4n k4p k2p k2n k2dp k2dn vbn vcc 0 cml_div2
* a latch on each divided clock as a light load
xl4 vcc vcc k4p k4n x4p x4n vbn vcc 0 cml_latch
xl2 vcc vcc k2p k2n x2p x2n vbn vcc 0 cml_latch
.control
set filetype=binary
save v(k4p) v(k4n) v(k2p) v(k2n)
tran 1p {stop}n 0 1p uic
write powerup.raw
.endc
.end
"""


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vbn", type=float, default=0.626, help="tail gate voltage")
    parser.add_argument("--dir", required=True)
    args = parser.parse_args()
    run_dir = pathlib.Path(args.dir)
    header = kit.prepare(run_dir, kit.corner_settings(args.corner))
    deck = run_dir / "powerup.sp"
    deck.write_text(DECK.format(header=header.resolve(), root=ROOT, vbn=args.vbn,
                                start=CLOCK_START * 1e12, stop=STOP * 1e9))
    kit.run_ngspice(deck.resolve(), run_dir)
    wave = rawfile.read(run_dir / "powerup.raw")
    time = wave["time"]
    lines = [f"corner {args.corner}, supply ramp 0 to vcc in 300 ps, clock from {CLOCK_START * 1e12:.0f} ps"]
    for name in ("k4", "k2"):
        diff = wave[f"v({name}p)"] - wave[f"v({name}n)"]
        times, _ = cm.crossings(time, diff, 0.0, CLOCK_START)
        # a running divider crosses zero every input period (k4) or two (k2)
        large = abs(diff) > 0.15
        if times.size < 4 or not large[time > STOP - 300e-12].any():
            raise cm.MeasurementError(f"{name} does not toggle after the supply ramp")
        lines.append(f"{name}: first beyond 150 mV at {time[large][0] * 1e12:.1f} ps, "
                     f"period {cm.period(time, diff, CLOCK_START + 100e-12) * 1e12:.1f} ps")
    text = "\n".join(lines) + "\n"
    (run_dir / "powerup.txt").write_text(text)
    print(text)


if __name__ == "__main__":
    main()
