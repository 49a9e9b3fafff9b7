#!/usr/bin/env python3
"""Writes the logic bench's model parameter case from the budget's pulse table."""
import argparse
import pathlib
import sys

import numpy as np

# block figures at tt from doc/dfe.md ("Gains for the lane"), schematic
SUMMER_GAIN = 1.317
TAP_LSB_OUT_V = (2.71e-3, 1.35e-3, 0.85e-3)
DLEV_LSB_V = 7.39e-3
TRIM_LSB_V = (1.02e-3, 1.02e-3, 1.05e-3)
SUMMER_LIMIT_V = 0.40
SUMMER_SPAN_V = 0.5
CURVE_POINTS = 101
CTLE_LIMIT_V = 100.0
NOISE_V = 2e-3
PULSE_PRE = 3

HEADER = """\
# Model parameter case of the logic bench, tt (25 C, 1.2 V and 2.5 V).
# Written by bench/logic_case.py; do not edit by hand.
# pulse: the budget's cursor table at tt (make budget CORNER=tt, pulses_tt.npz), channel model with
#   the transistor CTLE's AC response, all 64 CTLE pairs, 3 pre-cursors and 97 more.
# summer_gain, tap_lsb, dlev_lsb, trim_lsb: doc/dfe.md at tt, schematic; tap steps divided by the
#   summer gain to refer them to the summer input.
# summer_curve: 0.40 V tanh(1.317 v / 0.40 V) over +-0.5 V, 0.40 V being the summer's clipping
#   level of the transistor lane at tt. ctle_limit: 100 V and ctle_gain 1, so the CTLE does not
#   compress and follows its pulse response.
# noise_v: a stated 2 mV rms, not measured. pulse_slope and jitter_s are zero because the
#   budget's table has no slopes, so this case carries no jitter.
# offsets, slicer memories and every temperature and supply slope are zero except the PTAT trim
#   step (1/298.15 K).
# summer_tail is zero and h1_share one: the summer has no slow tail and h1 settles within the UI.
# The cold and hot pulse rows and front-end figures repeat the corner's, and phase 1 samples on time.
"""


def write(cursors_mv, out):
    cursors = np.asarray(cursors_mv, dtype=float)
    if cursors.ndim != 3 or cursors.shape[:2] != (8, 8) or not np.all(np.isfinite(cursors)):
        raise ValueError("need a finite [8, 8, N] cursor table in mV")
    length = cursors.shape[2]
    if length > 128 or length <= PULSE_PRE:
        raise ValueError("cursor rows must hold 4 to 128 cursors")
    lines = [HEADER.rstrip("\n")]
    single = [("corner_temp_c", 0, 25.0), ("ui_s", 0, 62.5e-12), ("pulse_pre", 0, PULSE_PRE),
              ("pulse_len", 0, length), ("summer_gain", 0, SUMMER_GAIN), ("ctle_gain", 0, 1.0), ("ctle_limit", 0, CTLE_LIMIT_V),
              ("summer_span", 0, SUMMER_SPAN_V),
              ("dlev_lsb", 0, DLEV_LSB_V), ("trim_tc", 0, 1 / 298.15), ("gain_tc", 0, 0.0),
              ("gain_vc", 0, 0.0), ("pulse_tc", 0, 0.0), ("pulse_vc", 0, 0.0), ("noise_v", 0, NOISE_V),
              ("jitter_s", 0, 0.0), ("summer_tail", 0, 0.0), ("summer_tail_s", 0, 1e-8), ("h1_share", 0, 1.0),
              ("corner_vcc", 0, 2.5), ("temp_cold_c", 0, -40.0), ("temp_hot_c", 0, 105.0),
              ("ctle_gain_cold", 0, 1.0), ("ctle_gain_hot", 0, 1.0), ("ctle_limit_cold", 0, CTLE_LIMIT_V),
              ("ctle_limit_hot", 0, CTLE_LIMIT_V), ("dlev_tc", 0, 0.0), ("dlev_vc", 0, 0.0),
              ("phase1_delay_s", 0, 0.0)]
    single += [(name, i + 1, 0.0) for name in ("tap_tc", "tap_vc") for i in range(3)]
    single += [("tap_lsb", i + 1, TAP_LSB_OUT_V[i] / SUMMER_GAIN) for i in range(3)]
    single += [("trim_lsb", i, TRIM_LSB_V[i]) for i in range(3)]
    single += [("offset", i, 0.0) for i in range(3)] + [("offset_tc", i, 0.0) for i in range(3)]
    single += [("memory", i, 0.0) for i in range(3)]
    grid = np.linspace(-SUMMER_SPAN_V, SUMMER_SPAN_V, CURVE_POINTS)
    curve = SUMMER_LIMIT_V * np.tanh(SUMMER_GAIN * grid / SUMMER_LIMIT_V)
    single += [("summer_curve", i, value) for i, value in enumerate(curve)]
    lines += [f"{name} {index} {value:.6g}" for name, index, value in single]
    for suffix in ("", "_cold", "_hot"):
        for ctle1 in range(8):
            for ctle2 in range(8):
                pair = ctle1 * 8 + ctle2
                for k in range(length):
                    lines.append(f"pulse{suffix} {pair * length + k} {cursors[ctle1, ctle2, k] * 1e-3:.6e}")
        for index in range(64 * length):
            lines.append(f"pulse_slope{suffix} {index} 0")
    out.write("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("pulses", help="pulses_tt.npz from make budget")
    args = parser.parse_args()
    with np.load(args.pulses) as data:
        write(data["cursors_mv"], sys.stdout)


if __name__ == "__main__":
    main()
