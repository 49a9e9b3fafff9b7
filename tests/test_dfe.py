"""Tests of the DFE bench measurements on waveforms with known answers."""
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "bench" / "dfe"))
import core_bench  # noqa: E402
import dfemeasure  # noqa: E402
import dfebench  # noqa: E402
import h1loop  # noqa: E402
import headroom  # noqa: E402
import pulse  # noqa: E402

UI = core_bench.UI


# crossings and delays

def test_crossing_times_and_directions():
    time = np.linspace(0, 10e-12, 1001)
    signal = np.sin(2 * np.pi * time / 4e-12)
    rising = dfemeasure.crossings(time, signal, direction=+1)
    falling = dfemeasure.crossings(time, signal, direction=-1)
    assert np.allclose(rising, [4e-12, 8e-12], atol=1e-15)
    assert np.allclose(falling, [2e-12, 6e-12], atol=1e-15)
    assert len(dfemeasure.crossings(time, signal)) == 4


def test_crossing_rejects_garbled_input():
    with pytest.raises(dfemeasure.MeasurementError):
        dfemeasure.crossings([0.0, 1.0], [0.0])
    with pytest.raises(dfemeasure.MeasurementError):
        dfemeasure.crossings([0.0, 1.0, 2.0], [0.0, np.nan, 1.0])
    with pytest.raises(dfemeasure.MeasurementError):
        dfemeasure.crossings([0.0, 2.0, 1.0], [0.0, 1.0, 2.0])


def test_delays_after_known_and_missing():
    delays = dfemeasure.delays_after([10e-12, 30e-12], [17e-12, 45e-12], 20e-12)
    assert np.allclose(delays, [7e-12, 15e-12])
    with pytest.raises(dfemeasure.MeasurementError):
        dfemeasure.delays_after([10e-12, 30e-12], [17e-12], 20e-12)
    with pytest.raises(dfemeasure.MeasurementError):
        dfemeasure.delays_after([], [1e-12], 20e-12)


# settling

def test_settling_of_a_first_order_step():
    tau = 5e-12
    time = np.linspace(0, 100e-12, 20001)
    signal = np.where(time < 10e-12, 0.0, 0.4 * (1 - np.exp(-(time - 10e-12) / tau)))
    settle = dfemeasure.settling_time(time, signal, 10e-12, 0.95)
    assert settle == pytest.approx(tau * np.log(20), rel=0.01)
    # a falling step of the same shape settles in the same time
    settle_down = dfemeasure.settling_time(time, -signal, 10e-12, 0.95)
    assert settle_down == pytest.approx(settle, rel=1e-6)


def test_settling_against_a_given_whole_step():
    time = np.linspace(0, 50e-12, 5001)
    signal = 0.5 * (1 - np.exp(-time / 4e-12))
    start = 12e-12
    # judged on the whole 0.5 V step, the 5% band is already met at 4 tau less a little
    whole = dfemeasure.settling_time(time, signal, start, 0.95, step=0.5)
    assert whole == pytest.approx(4e-12 * np.log(20) - start, rel=0.01)


def test_settling_fails_without_a_step_or_time_to_settle():
    time = np.linspace(0, 10e-12, 101)
    with pytest.raises(dfemeasure.MeasurementError):
        dfemeasure.settling_time(time, np.zeros_like(time), 1e-12)
    ringing = np.where(time < 2e-12, 0.0, 1.0 + 0.5 * np.sin(time * 1e12))
    ringing[-1] = 1.0
    with pytest.raises(dfemeasure.MeasurementError):
        dfemeasure.settling_time(time, ringing, 2e-12)
    with pytest.raises(dfemeasure.MeasurementError):
        dfemeasure.settling_time(time, np.ones_like(time), 20e-12)


# decisions and thresholds

def test_ones_fraction_and_garbled_decisions():
    assert dfemeasure.ones_fraction([1, 0, 0, 1, 1, 1, 0, 1]) == pytest.approx(0.625)
    with pytest.raises(dfemeasure.MeasurementError):
        dfemeasure.ones_fraction([])
    with pytest.raises(dfemeasure.MeasurementError):
        dfemeasure.ones_fraction([0, 1, 2])


def test_threshold_from_sweep_in_either_order():
    levels = [-0.02, -0.01, 0.0, 0.01, 0.02]
    ones = [0.0, 0.1, 0.3, 0.7, 1.0]
    assert dfemeasure.threshold_from_sweep(levels, ones) == pytest.approx(0.005)
    assert dfemeasure.threshold_from_sweep(levels[::-1], ones[::-1]) == pytest.approx(0.005)
    with pytest.raises(dfemeasure.MeasurementError):
        dfemeasure.threshold_from_sweep(levels, [0.0] * 5)
    with pytest.raises(dfemeasure.MeasurementError):
        dfemeasure.threshold_from_sweep(levels, [1.0] * 5)


def test_worst_picks_in_both_orders():
    assert dfemeasure.worst({"a": 1.2, "b": 1.4}) == ("b", 1.4)
    assert dfemeasure.worst({"b": 1.4, "a": 1.2}) == ("b", 1.4)
    assert dfemeasure.worst({"a": 0.3, "b": 0.5}, largest=False) == ("a", 0.3)
    assert dfemeasure.worst({"b": 0.5, "a": 0.3}, largest=False) == ("a", 0.3)
    with pytest.raises(dfemeasure.MeasurementError):
        dfemeasure.worst({})


# isolated pulse

def test_tap_window_and_applied_bits():
    time = np.linspace(0, 40 * UI, 40001)
    bit = 13
    # an h2 tap of phase 0 (own phase) on from 0.2 to 2.2 UI after the bit
    current = np.where((time > (bit + 0.2) * UI) & (time < (bit + 2.2) * UI), 1e-3, -1e-3)
    on_ui, off_ui = pulse.tap_window(time, current, bit)
    assert on_ui == pytest.approx(0.2, abs=0.01)
    assert off_ui == pytest.approx(2.2, abs=0.01)
    assert pulse.applied_bits(time, current, 0, bit) == [2]
    # one UI late, the same tap would land on no phase-0 instant inside its window but bit + 4
    late = np.where((time > (bit + 2.2) * UI) & (time < (bit + 4.2) * UI), 1e-3, -1e-3)
    assert pulse.applied_bits(time, late, 0, bit) == [4]
    # with the sign swapped the tap adds instead of subtracting, and no window is found
    with pytest.raises(dfemeasure.MeasurementError):
        pulse.tap_window(time, -np.ones_like(time) * 1e-3, bit)


def test_phases_of_bits():
    assert core_bench.phase_of(13) == 0
    assert core_bench.phase_of(14) == 1
    assert core_bench.sampling_instant(3) == pytest.approx(3 * UI)


# headroom netlist reading

CELL = """* a test cell
.subckt cell a b vcc vss
xq1 c1 a e1 vss npn13G2 Nx=1  $ comment
xm1 e1 vbn vss vss sg13_lv_nmos w=4u l=1u
+ m=2
xr1 vcc c1 vss rppd w=2u l=1u b=0
.ends cell
"""


def test_parse_cell_reads_ports_and_devices():
    ports, devices = headroom.parse_cell(CELL)
    assert ports == ["a", "b", "vcc", "vss"]
    names = {name: (model, nodes) for name, model, nodes in devices}
    assert names["xq1"] == ("npn13G2", ["c1", "a", "e1", "vss"])
    assert names["xm1"] == ("sg13_lv_nmos", ["e1", "vbn", "vss", "vss"])
    with pytest.raises(dfemeasure.MeasurementError):
        headroom.parse_cell("xq1 c b e vss npn13G2\n")


def test_node_names_map_ports_and_internal_nodes():
    ports = ["a", "b", "vcc", "vss"]
    nets = ["inp", "inn", "vcc", "0"]
    assert headroom.node_vector("xc", ports, nets, "a") == "v(inp)"
    assert headroom.node_vector("xc", ports, nets, "vss") is None
    assert headroom.node_vector("xc", ports, nets, "E1") == "v(xc.e1)"
    with pytest.raises(dfemeasure.MeasurementError):
        headroom.voltage({"v(a)": np.zeros(3)}, "v(b)")


def test_headroom_summary_picks_worst_and_flags_limits():
    # (highest Vce, lowest conducting Vce, highest internal Vbc, Ic per rating)
    hbt = {"xa.q1": (1.2, 0.5, -0.2, 0.5), "xb.q2": (1.55, 0.25, 0.1, 1.2), "xc.q3": (0.9, None, None, 0.0)}
    tails = {"xa.m1": 0.45, "xb.m2": 0.28}
    lv = {"xa.m1": 0.9, "xb.m2": 1.4}
    for order in (1, -1):
        result = (dict(list(hbt.items())[::order]), dict(list(tails.items())[::order]),
                  dict(list(lv.items())[::order]))
        low_supply = headroom.summary(2.375, -40, result)
        assert low_supply["vce_max"] == (1.55, "xb.q2")
        assert low_supply["vce_min"] == (0.25, "xb.q2")
        assert low_supply["vbc_max"] == (0.1, "xb.q2")
        assert low_supply["ic_max"] == (1.2, "xb.q2")
        assert low_supply["tail_min"] == (0.28, "xb.m2")
        assert low_supply["lv_max"] == (1.4, "xb.m2")
        assert len(low_supply["failures"]) == 5
        # the floors hold at every supply, not only the low one
        high_supply = headroom.summary(2.625, 105, result)
        assert len(high_supply["failures"]) == 5


def test_headroom_flags_forward_vbc_on_l1_only():
    hbt = {"xdfe.xql0a": (1.0, 0.6, 0.05, 0.4), "xl2_0.xq3": (1.0, 0.6, 0.3, 0.6),
           "xdfe.xql0e": (1.0, 0.6, 0.2, 0.6), "xdfe.xql1d": (1.0, 0.6, -0.1, 0.6)}
    result = headroom.summary(2.5, 25, (hbt, {"xa.m1": 0.5}, {"xa.m1": 0.5}))
    assert result["failures"] == ["xdfe.xql0a internal Vbc +0.050 V above 0.0 V"]
    assert result["vbc_max"] == (0.3, "xl2_0.xq3")


def test_stripes_read_from_a_cell():
    sizes = headroom.stripes(CELL + "xq2 c2 b2 e2 vss npn13G2 Nx=4\n")
    assert sizes == {"xq1": 1, "xq2": 4}


def test_latch_cells_read_whole():
    for cell in ("cml_latch", "err_latch"):
        text = (dfebench.ROOT / "circuits" / f"{cell}.sp").read_text()
        ports, devices = headroom.parse_cell(text)
        hbts = {name for name, model, _ in devices if model.lower().startswith("npn13g2")}
        assert hbts and hbts == set(headroom.stripes(text))
        assert ports[-2:] == ["vcc", "vss"]
    _, devices = headroom.parse_cell((dfebench.ROOT / "circuits" / "err_latch.sp").read_text())
    nodes = {name: nodes for name, _, nodes in devices}
    assert nodes["xrcm"][:2] == ["vcc", "pt"]
    assert nodes["xrpp"][:2] == ["pt", "pp"] and nodes["xrpn"][:2] == ["pt", "pn"]


def test_internal_node_names():
    raw = {"v(q.xdfe.xql0a.qnpn13g2#collci)": np.ones(3)}
    assert headroom.internal_vector(raw, "xdfe.xql0a", "collci")[0] == 1
    with pytest.raises(dfemeasure.MeasurementError):
        headroom.internal_vector(raw, "xdfe.xql0b", "collci")
    with pytest.raises(dfemeasure.MeasurementError):
        headroom.collector_current(raw, "xdfe.xql0a")


# h1 loop

def test_input_levels_carry_the_post_cursor():
    levels = h1loop.input_levels([1, 1, 0, 1], 0.02, 0.15)
    assert levels == pytest.approx([0.17, 0.17, 0.13, -0.13])
    targets = h1loop.main_targets([1, 0, 0], 0.02, 0.18)
    assert targets == pytest.approx([0.2, 0.16, -0.2])
    eyes = h1loop.eye_halves([1, 0, 0, 1], 0.02, 0.1, 2)
    assert eyes == [0.1, 0.1, 0.02, 0.02]
    assert h1loop.input_levels([1, 0, 0, 1], eyes, 0.15) == pytest.approx([0.25, 0.05, -0.17, -0.13])
    with pytest.raises(dfemeasure.MeasurementError):
        h1loop.input_levels([1, 0], [0.02], 0.15)


def test_pwl_levels_text():
    text = dfebench.pwl_levels("sig", "inp", "inn", [0.2, 0.2, -0.2], 10e-12, 2.3, edge=2e-12)
    first = text.splitlines()[0]
    assert "pwl(0.00000e+00 2.40000 1.90000e-11 2.40000 2.10000e-11 2.20000)" in first
    with pytest.raises(ValueError):
        dfebench.pwl_levels("sig", "inp", "inn", [], 10e-12, 2.3)


def test_settled_from_early_late_and_never():
    time = np.linspace(0, 200e-12, 20001)
    tau = 8e-12
    start = 50e-12
    signal = np.where(time < start, -0.2, 0.2 - 0.4 * np.exp(-(time - start) / tau))
    band = 0.05 * 0.4
    # settled well before the check: 5% of the whole step after tau ln 20
    settled = h1loop.settled_from(time, signal, 0.2, band, start, start + 60e-12, start + 90e-12)
    assert settled - start == pytest.approx(tau * np.log(20), rel=0.01)
    # a check before the band is reached reads the later entry, not the check time
    late = h1loop.settled_from(time, signal, 0.2, band, start, start + 10e-12, start + 90e-12)
    assert late == pytest.approx(settled, rel=1e-3)
    # a falling step of the same shape gives the same time
    falling = h1loop.settled_from(time, -signal, -0.2, band, start, start + 60e-12, start + 90e-12)
    assert falling == pytest.approx(settled, rel=1e-6)
    with pytest.raises(dfemeasure.MeasurementError):
        h1loop.settled_from(time, signal, 0.3, band, start, start + 60e-12, start + 90e-12)
    with pytest.raises(dfemeasure.MeasurementError):
        h1loop.settled_from(time, signal, 0.2, band, start, start + 60e-12, 300e-12)


def test_loop_figures_take_the_worst_edge_in_either_order():
    # (bit, flipped, clock-to-Q, settled after edge, interval to the next edge, right)
    rows = [(17, True, 10e-12, 40e-12, 62.5e-12, True), (19, True, 12e-12, 38e-12, 60e-12, True),
            (21, False, None, 5e-12, 60e-12, True)]
    for order in (1, -1):
        figures = h1loop.loop_figures(rows[::order], 8e-12)
        assert figures["loop"] == pytest.approx(38e-12 + 8e-12 + 2.5e-12)
        assert figures["bit"] == 19
        assert figures["clock_to_q"] == pytest.approx(12e-12)
        assert figures["settling"] == pytest.approx(30e-12)
        assert figures["duty_loss"] == pytest.approx(2.5e-12)
    with pytest.raises(dfemeasure.MeasurementError):
        h1loop.loop_figures([], 8e-12)
    # a wrong decision is counted and left out of the timing
    wrong = rows + [(23, False, None, None, 60e-12, False)]
    figures = h1loop.loop_figures(wrong, 8e-12)
    assert figures["errors"] == 1 and figures["decisions"] == 4
    assert figures["bit"] == 19
    with pytest.raises(dfemeasure.MeasurementError):
        h1loop.loop_figures([(23, False, None, None, 60e-12, False)], 8e-12)


def synthetic_loop(delay):
    """Clock, an L1 output of phase 0 and the h1 share it makes in summer 1, for a 1100 pattern."""
    time = np.linspace(0, 16 * UI, 16001)
    clock = 0.3 * np.sin(np.pi * (time - UI) / UI)
    bits = [0, 0, 0, 1, 1, 0, 0, 1, 1, 0, 0, 1, 1, 0, 0, 0]
    latch = np.full_like(time, -0.3)
    share = np.full_like(time, 0.18)
    for bit in range(1, len(bits)):
        if bit % 2 == 0:
            continue
        edge = bit * UI
        level = 0.3 if bits[bit] else -0.3
        after = time >= edge + 5e-12
        latch[after] = level
        target = -0.18 if bits[bit] else 0.18
        grow = time >= edge + delay
        share[grow] = target - (target - share[np.searchsorted(time, edge + delay) - 1]) * np.exp(
            -(time[grow] - edge - delay) / 5e-12)
    return time, clock, latch, share, bits


def test_loop_edges_on_a_known_loop():
    for delay, expected in ((5e-12, 5e-12 + 5e-12 * np.log(20)), (10e-12, 10e-12 + 5e-12 * np.log(20))):
        time, clock, latch, share, bits = synthetic_loop(delay)
        rows = h1loop.loop_edges(time, clock, latch, share, bits, 0, {1: -0.18, 0: 0.18}, 4)
        flipped = [row for row in rows if row[1]]
        assert flipped
        assert all(row[5] for row in rows)
        assert max(row[3] for row in flipped) == pytest.approx(expected, rel=0.02)
        assert max(row[2] for row in flipped) == pytest.approx(5e-12, abs=0.2e-12)
    # with the share's sign swapped the loop never settles to its targets
    with pytest.raises(dfemeasure.MeasurementError):
        h1loop.loop_edges(time, clock, latch, -share, bits, 0, {1: -0.18, 0: 0.18}, 4)


def test_edge_offset_of_the_buffered_clock():
    time = np.linspace(0, 12 * UI, 12001)
    for shift in (-2.5e-12, 3e-12):
        clock = 0.3 * np.sin(np.pi * (time - UI - shift) / UI)
        assert h1loop.edge_offset(time, clock) == pytest.approx(shift, abs=0.05e-12)
    with pytest.raises(dfemeasure.MeasurementError):
        h1loop.edge_offset(time, np.ones_like(time))


# error latch replay of a lane run

def test_replay_sources_follow_the_record_from_vcc():
    import errreplay
    time = np.arange(0, 30e-9, 1e-12)
    data = {"time": time}
    for index, name in enumerate(("s0p", "s0n", "k0p", "k0n")):
        data[f"v(xlane.{name})"] = 2.3 - 0.1 * index + 0.0 * time
    data["v(xlane.s0p)"] = 2.3 + 1e6 * (time - 25e-9) * (time > 25e-9)
    text, grid = errreplay.recorded_sources(data, 2.5, 6e-6)
    lines = text.split("\n")
    assert [line.split()[0] for line in lines] == ["vs0p", "vs0n", "vk0p", "vk0n"]
    assert all(" vcc pwl(0 " in line for line in lines)
    assert grid[0] > errreplay.FIRST and grid[1] - grid[0] == pytest.approx(errreplay.GRID)
    first = lines[0].split("pwl(")[1].split()
    assert float(first[1]) == pytest.approx(-0.2)
    assert float(first[2]) == pytest.approx(grid[0] + 6e-6, abs=1e-18)
    last_value = float(first[-1].rstrip(")"))
    assert last_value == pytest.approx(-0.2 + 1e6 * (grid[-1] - 25e-9), abs=1e-4)
    assert float(lines[3].split()[-1].rstrip(")")) == pytest.approx(2.0 - 2.5)


def test_effective_gain_reads_the_sampled_step():
    before = ([0.0, 0.10, -0.10, 0.05], [None, 0.10, -0.10, 0.05])
    after = ([0.0, 0.12, -0.13, 0.05], [None, 0.11, -0.115, 0.05])
    assert h1loop.effective_gain(before, after, 1, 1.3) == pytest.approx(0.5)


def test_effective_gain_falls_back_on_an_untrusted_ratio():
    before = ([0.1, 0.2], [0.1, 0.2])
    assert h1loop.effective_gain(before, before, 0, 1.3) == 1.3
    after = ([0.1, 0.3], [0.1, 0.2 - 0.5])
    assert h1loop.effective_gain(before, after, 0, 1.3) == 1.3
