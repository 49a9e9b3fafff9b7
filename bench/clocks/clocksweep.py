"""Stage-1 timing window: data moved against the 4 GHz clock until bits are lost."""
import argparse
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import kit  # noqa: E402
import clockmeasure as cm  # noqa: E402
import clocktree as tree  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--bits", type=int, default=40, help="bits a phase")
    parser.add_argument("--shifts", required=True, help="data shifts in ps, comma separated")
    parser.add_argument("--dir", required=True)
    args = parser.parse_args()
    shifts = [float(text) * 1e-12 for text in args.shifts.split(",")]
    settings = kit.corner_settings(args.corner)
    stream = cm.prbs7(2 * args.bits + 2)
    phase_bits = {0: stream[0::2][:args.bits], 1: stream[1::2][:args.bits]}
    stop = tree.FIRST_EDGE + args.bits * 2 * tree.HALF_PERIOD
    lines = []
    for shift in shifts:
        run_dir = pathlib.Path(args.dir) / f"shift{shift * 1e12:+.0f}"
        header = kit.prepare(run_dir, settings)
        deck = run_dir / "tree.sp"
        deck.write_text(tree.build_deck(header.resolve(), stop, 1e-12, phase_bits, shift=shift))
        kit.run_ngspice(deck.resolve(), run_dir)
        figures = tree.analyse(run_dir / "tree.raw", phase_bits, 1.5e-9, strict=False)
        cells = [f"{shift * 1e12:+5.0f} ps"]
        for phase in (0, 1):
            setup, hold = figures["margins"][f"stage1_{phase}"]
            cells.append(f"phase {phase} setup {setup * 1e12:6.1f} hold {hold * 1e12:6.1f}")
        if figures["streams"]:
            cells.append(f"{figures['streams'][0]['bits']} bits a phase, no error")
        else:
            cells.append("bits lost: " + figures["stream_error"])
        lines.append(" | ".join(cells))
        print(lines[-1], flush=True)
    (pathlib.Path(args.dir) / f"sweep{args.shifts.replace(',', '_')}.txt").write_text(
        f"corner {args.corner}\n" + "\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
