#!/usr/bin/env python3
"""The error latch alone, driven by a lane run's recorded summer output and clock."""
import argparse
import json
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
import lane  # noqa: E402
import lanebase  # noqa: E402
import lanecheck as lc  # noqa: E402
import rawfile  # noqa: E402

# the replay starts 20 ns into the stimulus, past the preamble, on a 0.5 ps grid
FIRST = 20e-9
GRID = 0.5e-12
LEAD = 1e-9
NEAR_V = 0.03


def recorded_sources(data, vcc, shift):
    """PWL sources, referred to vcc, for the summer output and the buffered I clock."""
    time = data["time"]
    keep = time > FIRST
    grid = np.arange(time[keep][0], time[keep][-1], GRID)
    lines = []
    for name in ("s0p", "s0n", "k0p", "k0n"):
        values = np.interp(grid, time[keep], data[f"v(xlane.{name})"][keep]) - vcc
        points = " ".join(f"{float(at + shift)!r} {value:.5f}" for at, value in zip(grid, values))
        lines.append(f"v{name} {name} vcc pwl(0 {values[0]:.5f} {points})")
    return "\n".join(lines), grid


def replay_deck(ctx, sources, dlev):
    nodes = [f"dlb{index}" for index in range(7)]
    return f"""* error latch replay of a lane's summer output and clock
{ctx.includes()}
{lanebase.supplies(True, lanebase.BLOCK_SUPPLIES)}
{lanebase.BIAS_AND_DACS}
{lanebase.code_sources('dl', nodes, dlev)}
{sources}
xerr s0p s0n k0n k0p ep en thp thn trep tren vbn vbnh vcc 0 err_latch
.control
{{control}}
.endc
.end
"""


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--lane", required=True, help="run folder of a lane bench")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", required=True)
    args = parser.parse_args()
    run = pathlib.Path(args.lane).resolve()
    saved = json.loads((run / "lane_codes.json").read_text())
    budget_codes = json.loads((run / "budget" / f"codes_{args.corner}.json").read_text())
    plan = lanebase.run_plan(saved["codes"], saved["figures"], budget_codes)
    data = lane.from_stimulus(rawfile.read(run / "lane" / "lane.raw"))
    ctx = lane.Context.by_hand(args.corner, pathlib.Path(args.dir).resolve())

    shift = lanebase.SETTLE_TIME + LEAD - FIRST
    sources, grid = recorded_sources(data, ctx.vcc, shift)
    replay = lanebase.run_from_power_up(
        ctx, "replay", replay_deck(ctx, sources, saved["codes"]["dlev"]), stop=float(grid[-1] + shift),
        vectors="v(s0p) v(s0n) v(k0p) v(k0n) v(ep) v(en) v(xerr.pp) v(xerr.pn)", pace=2e-12)
    time = replay["time"] - shift
    summer = replay["v(s0p)"] - replay["v(s0n)"]
    preamp = replay["v(xerr.pp)"] - replay["v(xerr.pn)"]
    error = replay["v(ep)"] - replay["v(en)"]
    rising = lc.crossings(time, replay["v(k0p)"] - replay["v(k0n)"], rising=True)
    rising = rising[(rising > plan["dlev_switch"] + 2e-9) & (rising < time[-1] - 0.6 * lc.UI)]
    if rising.size == 0:
        raise lanebase.LaneError("no clock edge in the replay's second half")
    decisions = lc.bits_at(time, error, rising + 0.6 * lc.UI)
    lane_decisions = lc.bits_at(data["time"], data["v(xlane.ep)"] - data["v(xlane.en)"],
                                rising + 0.6 * lc.UI)
    point = saved["figures"]["threshold_trained_mv"] * 1e-3
    level = lc.sample(time, summer, rising)
    before = lc.sample(time, summer, rising - lc.UI)
    print(f"decisions = {rising.size}")
    print(f"lane_disagreements = {int(np.count_nonzero(decisions != lane_decisions))}")
    print(f"preamp_sign_agreements = {int(np.count_nonzero((lc.sample(time, preamp, rising) > 0) == decisions))}")
    print("summer_mv preamp_mv decision summer_one_ui_before_mv")
    for index in np.flatnonzero(np.abs(level - point) < NEAR_V):
        print(f"{level[index] * 1e3:.1f} {lc.sample(time, preamp, rising[index:index + 1])[0] * 1e3:.1f} "
              f"{decisions[index]} {before[index] * 1e3:.1f}")
    print(f"cpu_replay_s = {ctx.cpu['replay']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
