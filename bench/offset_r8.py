"""Trim cold, hold the codes, read the residual hot: the offset bench twice a sample."""
import argparse
import pathlib
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import offset_measure as measure  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent


def run(folder, samples, conditions):
    """One signoff sim at tt; it draws samples 1 to N (it takes no fewer than two)."""
    command = ["signoff", "sim", "signoff/lane.toml", "offset", "--corner", "tt", "--samples",
               str(max(samples, 2)), "-j", "1", "--out", str(folder)]
    for condition in conditions:
        command += ["--at", condition]
    # signoff sim exits 1 when a row fails, which the residual row does; the figures
    # are read from each sample's post.log instead
    subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


def sample_folder(folder, sample):
    found = list(folder.glob(f"spec/offset/*sample_{sample}/post.log"))
    if len(found) != 1:
        raise measure.MeasurementError(f"{folder}: {len(found)} post logs of sample {sample}, not one")
    return found[0].parent


def values(text):
    table = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            table[name.strip()] = float(value)
    return table


def figures(folder, sample):
    found = values((sample_folder(folder, sample) / "post.log").read_text())
    if "residual_mv" not in found:
        raise measure.MeasurementError(f"{folder}: sample {sample} printed no figures")
    return found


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
        cold = figures(base / "cold", sample)
        codes = {slicer: int(cold[f"code_{slicer}"]) for slicer in measure.plan.SLICERS}
        hot_folder = base / f"hot_{sample}"
        # signoff draws samples 1 to N, so the hot run needs no more than this one
        run(hot_folder, sample,
            [f"temp={args.hot:g}", "hold_codes=1"] + [f"hold_{slicer}={code}" for slicer, code in codes.items()])
        hot = figures(hot_folder, sample)
        for slicer, code in codes.items():
            if int(hot[f"code_{slicer}"]) != code:
                raise measure.MeasurementError(f"the hot run of sample {sample} did not hold {slicer} at {code}")
            print(f"{sample} {slicer} {code} {cold[f'residual_{slicer}_mv']:.2f} {hot[f'residual_{slicer}_mv']:.2f}")


if __name__ == "__main__":
    main()
