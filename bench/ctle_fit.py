#!/usr/bin/env python3
"""Zero and pole of each CTLE stage at every code, fitted to the AC table of make ctle-ac."""
import argparse
import pathlib
import sys

import numpy as np
from scipy.optimize import least_squares

import ctle_ac
import kit

CODES = ctle_ac.CODES
FIT_LOW = 100e6
FIT_HIGH = 20e9
MIN_POINTS = 20

# planned windows: ctle1's bank zero, ctle2's zero at every code, the cascade at 8 GHz
CTLE1_WINDOW = (0.5e9, 1.5e9)
CTLE2_WINDOW = (3e9, 6e9)
BOOST_RANGE_DB = (6.0, 14.0)
MIN_BANDWIDTH = 12e9

# first guesses: the fit keeps the best of this grid, so that a shelf near either end of
# the band is not missed
ZERO_GUESSES = (0.3e9, 1e9, 3e9, 8e9)
POLE_GUESSES = (2e9, 6e9, 15e9)
OUTPUT_POLE_GUESS = 40e9
BOUNDS_HZ = (1e7, 1e12)


class FitError(RuntimeError):
    pass


def model_db(params, freq):
    """|K (1 + jf/fz) / ((1 + jf/fp) (1 + jf/fo))| in dB, every frequency as its log10."""
    gain, zero, pole, output = params
    s = 1j * np.asarray(freq, float)
    return 20 * np.log10(np.abs(10 ** gain * (1 + s / 10 ** zero)
                                / ((1 + s / 10 ** pole) * (1 + s / 10 ** output))))


def fit_stage(freq, gain, low=FIT_LOW, high=FIT_HIGH):
    """One zero and two poles fitted to the magnitude between low and high.

    Returns the zero, the lower pole and the higher pole in Hz and the largest error in
    dB over the band. The higher pole stands for the stage's roll-off and the loads.
    """
    freq = np.asarray(freq, float)
    gain = np.asarray(gain)
    if freq.ndim != 1 or gain.shape != freq.shape:
        raise FitError(f"response of shape {gain.shape} on a grid of {freq.shape}")
    if not np.all(np.isfinite(gain)) or np.any(gain == 0):
        raise FitError("non-finite or zero gain in the response")
    inside = (freq >= low) & (freq <= high)
    if np.count_nonzero(inside) < MIN_POINTS:
        raise FitError(f"{np.count_nonzero(inside)} points between {low:g} and {high:g} Hz")
    band = freq[inside]
    level = 20 * np.log10(np.abs(gain[inside]))

    bounds = ([-5, *[np.log10(BOUNDS_HZ[0])] * 3], [5, *[np.log10(BOUNDS_HZ[1])] * 3])
    best = None
    for zero in ZERO_GUESSES:
        for pole in POLE_GUESSES:
            start = [level[0] / 20, np.log10(zero), np.log10(pole), np.log10(OUTPUT_POLE_GUESS)]
            result = least_squares(lambda p: model_db(p, band) - level, start, bounds=bounds)
            if best is None or result.cost < best.cost:
                best = result
    _, zero, pole, output = 10 ** best.x
    pole, output = sorted((pole, output))
    return zero, pole, output, float(np.max(np.abs(best.fun)))


def stage_responses(freq, gain, gain1):
    """ctle1 at each of its codes (ctle2 at 0) and ctle2 at each of its codes (ctle1 at 0).

    ctle2's own response is the cascade over ctle1's output, both with ctle2 loading ctle1.
    """
    freq = np.asarray(freq, float)
    gain = np.asarray(gain)
    gain1 = np.asarray(gain1)
    shape = (CODES, CODES, freq.size)
    if gain.shape != shape or gain1.shape != shape:
        raise FitError(f"tables of shape {gain.shape} and {gain1.shape}, expected {shape}")
    return gain1[:, 0], gain[0, :] / gain1[0, :]


def table(path):
    """Fits of both stages and the cascade's figures from one npz file of make ctle-ac."""
    path = pathlib.Path(path)
    if not path.exists():
        raise FitError(f"{path}: missing, run make ctle-ac first")
    with np.load(path) as data:
        missing = {"freq", "gain", "gain_ctle1"} - set(data.files)
        if missing:
            raise FitError(f"{path}: lacks {sorted(missing)}")
        freq, gain, gain1 = data["freq"], data["gain"], data["gain_ctle1"]
    first, second = stage_responses(freq, gain, gain1)
    rows = []
    for code in range(CODES):
        rows.append({"code": code,
                     "ctle1": fit_stage(freq, first[code]),
                     "ctle2": fit_stage(freq, second[code]),
                     "ctle1_boost_db": ctle_ac.boost_db(freq, first[code]),
                     "ctle2_boost_db": ctle_ac.boost_db(freq, second[code])})
    cascade = {"lowest_db": ctle_ac.boost_db(freq, gain[0, 0]),
               "highest_db": ctle_ac.boost_db(freq, gain[CODES - 1, CODES - 1]),
               "bandwidth_hz": min(ctle_ac.bandwidth_hz(freq, gain[i, j])
                                   for i in range(CODES) for j in range(CODES))}
    return rows, cascade


def misses(rows, cascade):
    """The planned windows and ranges that the table does not meet, in words."""
    found = []
    for row in rows:
        zero = row["ctle1"][0]
        # ctle1 at code 0 has no bank, and its fitted zero is a parasitic one
        if row["code"] > 0 and not CTLE1_WINDOW[0] <= zero <= CTLE1_WINDOW[1]:
            found.append(f"ctle1 code {row['code']} zero {zero / 1e9:.3f} GHz")
        zero = row["ctle2"][0]
        if not CTLE2_WINDOW[0] <= zero <= CTLE2_WINDOW[1]:
            found.append(f"ctle2 code {row['code']} zero {zero / 1e9:.3f} GHz")
    if cascade["lowest_db"] > BOOST_RANGE_DB[0]:
        found.append(f"boost at codes 0 0 {cascade['lowest_db']:.2f} dB")
    if cascade["highest_db"] < BOOST_RANGE_DB[1]:
        found.append(f"boost at codes 7 7 {cascade['highest_db']:.2f} dB")
    if cascade["bandwidth_hz"] < MIN_BANDWIDTH:
        found.append(f"bandwidth {cascade['bandwidth_hz'] / 1e9:.1f} GHz")
    return found


def markdown(corner, rows, cascade):
    lines = [f"Corner {corner}: boost at 8 GHz over DC {cascade['lowest_db']:.2f} dB at codes 0, 0 "
             f"and {cascade['highest_db']:.2f} dB at codes 7, 7, bandwidth at least "
             f"{cascade['bandwidth_hz'] / 1e9:.1f} GHz", "",
             "| Code | ctle1 zero | ctle1 pole | ctle1 boost at 8 GHz | ctle1 fit error "
             "| ctle2 zero | ctle2 pole | ctle2 boost at 8 GHz | ctle2 fit error |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        cells = [str(row["code"])]
        for stage in ("ctle1", "ctle2"):
            zero, pole, _, error = row[stage]
            cells += [f"{zero / 1e9:.3f} GHz", f"{pole / 1e9:.2f} GHz",
                      f"{row[stage + '_boost_db']:.2f} dB", f"{error:.2f} dB"]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corners", nargs="*", default=["tt", "slow", "fast"])
    parser.add_argument("--build", default=str(kit.ROOT / "build" / "frontend"))
    args = parser.parse_args(argv)

    failed = False
    for corner in args.corners:
        rows, cascade = table(pathlib.Path(args.build) / f"ctle_ac_{corner}.npz")
        print(markdown(corner, rows, cascade))
        found = misses(rows, cascade)
        print(f"\nctle_plan_misses_{corner} = {len(found)}" + (": " + "; ".join(found) if found else ""))
        print()
        failed |= bool(found)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
