"""Trim cold, hold the codes, read the residual hot: the offset bench twice a sample."""
import argparse
import pathlib
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import offset_measure as measure  # noqa: E402
import rawfile  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent


def run(folder, samples, conditions):
    """One signoff sim at tt; it draws samples 1 to N (it takes no fewer than two)."""
    command = ["signoff", "sim", "build/offset/offset.toml", "offset", "--corner", "tt", "--samples",
               str(max(samples, 2)), "-j", "1", "--out", str(folder)]
    for condition in conditions:
        command += ["--at", condition]
    # signoff sim exits 1 when a row fails, which the residual row does; the waveforms
    # are checked by sample_folder instead
    subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


def sample_folder(folder, sample):
    found = list(folder.glob(f"spec/offset/*sample_{sample}/offset.raw"))
    if len(found) != 1:
        raise measure.MeasurementError(f"{folder}: {len(found)} waveform files of sample {sample}, not one")
    return found[0].parent


def values(text):
    table = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            table[name.strip()] = float(value)
    return table


def held_residuals(run_folder):
    """Trip point at the held codes against the summer input at zero, per slicer."""
    data = rawfile.read(run_folder / "offset.raw")
    zero = measure.centre_zero(data)
    result = {}
    for slicer in measure.PROBES:
        level, _ = measure.trip(*measure.window_table(data, slicer)["centre"])
        result[slicer] = (level - zero) * 1e3
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--samples", type=int, default=2)
    parser.add_argument("--cold", type=float, default=-40)
    parser.add_argument("--hot", type=float, default=105)
    parser.add_argument("--dir", default="build/offset/r8")
    args = parser.parse_args(argv)
    base = ROOT / args.dir
    print("sample slicer code cold_residual_mv hot_residual_mv")
    run(base / "cold", args.samples, [f"temp={args.cold:g}"])
    for sample in range(1, args.samples + 1):
        found = values((sample_folder(base / "cold", sample) / "post.log").read_text())
        codes = {slicer: int(found[f"code_{slicer}"]) for slicer in measure.PROBES}
        hot = base / f"hot_{sample}"
        run(hot, args.samples,
            [f"temp={args.hot:g}"] + [f"hold_{slicer}={code}" for slicer, code in codes.items()])
        for slicer, residual in held_residuals(sample_folder(hot, sample)).items():
            print(f"{sample} {slicer} {codes[slicer]} {found[f'residual_{slicer}_mv']:.2f} {residual:.2f}")


if __name__ == "__main__":
    main()
