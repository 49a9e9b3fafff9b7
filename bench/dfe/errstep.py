#!/usr/bin/env python3
"""Error latch preamplifier: step response and memory of the level before, latch in track."""
import argparse
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
import lane  # noqa: E402
import lanebase  # noqa: E402

UI = lanebase.UI
DLEV = 18
LOW, HIGH, NEAR = -0.17, 0.17, 0.16
EDGE = 20e-12
HOLD = 1e-9
COMMON_MODE = -0.18

# differential input levels, each held for HOLD: up through the point, then the same level
# near the point reached from above and from below
LEVELS = (LOW, HIGH, NEAR, LOW, NEAR)


def input_wave(start, sign):
    corners = [(0.0, sign * LOW / 2)]
    for index in range(1, len(LEVELS)):
        at = start + index * HOLD
        corners += [(at, sign * LEVELS[index - 1] / 2), (at + EDGE, sign * LEVELS[index] / 2)]
    return "pwl(" + " ".join(f"{lanebase.exact(time)} {value:.4f}" for time, value in corners) + ")"


def step_deck(ctx, start, dlev):
    pacing = "\n".join(f"vpace{index} pace{index} 0 sin(0 1 {frequency:.6g} {lanebase.exact(start)})\n"
                       f"cpace{index} pace{index} 0 1p" for index, frequency in lane.PACING)
    return f"""* error latch preamplifier step
{ctx.includes()}
{lanebase.supplies(True, lanebase.BLOCK_SUPPLIES)}
{lanebase.BIAS_AND_DACS}
{lanebase.code_sources('dl', [f'dlb{index}' for index in range(7)], dlev)}
vcm cm vcc {COMMON_MODE}
vip s0p cm {input_wave(start, 1)}
vin s0n cm {input_wave(start, -1)}
vkp k0p vcc 0
vkn k0n vcc -0.3
{pacing}
xerr s0p s0n k0p k0n ep en thp thn trep tren vbn vbnh vcc 0 err_latch
{lane.INTEGRATION}
.control
{{control}}
.endc
.end
"""


def at(time, wave, instant):
    if instant > time[-1]:
        raise lanebase.LaneError(f"the step run ends before {instant!r} s")
    return float(np.interp(instant, time, wave))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", required=True)
    parser.add_argument("--dlev", type=int, default=DLEV)
    args = parser.parse_args()
    ctx = lane.Context.by_hand(args.corner, pathlib.Path(args.dir).resolve() / f"err_step_{args.corner}_{args.dlev}")

    start = lanebase.SETTLE_TIME
    stop = start + len(LEVELS) * HOLD
    data = lanebase.run_from_power_up(ctx, "step", step_deck(ctx, start, args.dlev), stop=stop,
                                      vectors="v(xerr.pp) v(xerr.pn)")
    time = data["time"] - start
    out = data["v(xerr.pp)"] - data["v(xerr.pn)"]

    # the step up, from the end of its edge to the end of its level
    begin = HOLD + EDGE
    after = (time > begin) & (time < 2 * HOLD)
    if np.count_nonzero(after) < 10:
        raise lanebase.LaneError("no points after the step")
    final = at(time, out, 2 * HOLD - 10e-12)
    before = at(time, out, HOLD - 10e-12)
    swing = final - before
    print(f"step_swing_mv = {swing * 1e3:.2f}")
    print(f"step_overshoot_pct = {(out[after].max() - final) / swing * 100:.2f}")
    print(f"step_peak_after_ps = {(time[after][np.argmax(out[after])] - begin) * 1e12:.1f}")
    print(f"step_error_at_half_ui_mv = {(at(time, out, begin + UI / 2) - final) * 1e3:.3f}")
    print(f"step_error_at_1ui_mv = {(at(time, out, begin + UI) - final) * 1e3:.3f}")

    # the same level reached from above and from below, half a UI after its edge, where a
    # lane's sampling instant falls after a summer transition
    from_above = at(time, out, 2 * HOLD + EDGE + UI / 2)
    from_below = at(time, out, 4 * HOLD + EDGE + UI / 2)
    print(f"near_from_above_mv = {from_above * 1e3:.2f}")
    print(f"near_from_below_mv = {from_below * 1e3:.2f}")
    print(f"memory_mv = {(from_below - from_above) * 1e3:.3f}")
    print(f"cpu_step_s = {ctx.cpu['step']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
