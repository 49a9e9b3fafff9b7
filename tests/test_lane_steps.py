import types

import numpy as np
import pytest
from scipy import optimize

import lane
import lanecheck as lc
import transmitter


BUDGET = {"peak_delay_ps": 9846.8, "channel_delay_ps": 9752.0, "sample_ps": -3}
FIGURES = {"summer_delay_ps": 18.0, "clock_delay_ps": 7.0, "l1_aperture_ps": 4.0, "err_aperture_ps": 4.0,
           "dlev_lsb_mv": 5.0,
           "threshold_0_mv": 1.0, "summer_gain": 1.25, "threshold_code": 20,
           "threshold_trained_mv": 101.0}


# budget cursors into DAC codes

def test_codes_follow_gain_over_step():
    figures = {"summer_gain": 1.5, "tap1_lsb_mv": 3.0, "tap2_lsb_mv": 1.5, "tap3_lsb_mv": 1.0,
               "dlev_lsb_mv": 10.0}
    codes = {"ctle1": 5, "ctle2": 7, "h1_mv": -20.0, "h2_mv": 10.0, "h3_mv": 2.0, "dlev_mv": 100.0}
    result = lane.dac_codes(codes, figures)
    assert result["tap1"] == -10
    assert result["tap2"] == 10
    assert result["tap3"] == 3
    assert result["dlev"] == 15
    assert (result["ctle1"], result["ctle2"]) == (5, 7)
    assert result["trim0"] == result["trim1"] == result["trime"] == 0


def test_codes_clip_at_full_scale():
    figures = {"summer_gain": 1.0, "tap1_lsb_mv": 1.0, "tap2_lsb_mv": 1.0, "tap3_lsb_mv": 1.0,
               "dlev_lsb_mv": 1.0}
    codes = {"ctle1": 0, "ctle2": 0, "h1_mv": 100.0, "h2_mv": -100.0, "h3_mv": 0.0, "dlev_mv": 500.0}
    result = lane.dac_codes(codes, figures)
    assert (result["tap1"], result["tap2"], result["dlev"]) == (63, -63, 63)


def test_codes_need_every_cursor():
    figures = {"summer_gain": 1.0, "tap1_lsb_mv": 1.0, "tap2_lsb_mv": 1.0, "tap3_lsb_mv": 1.0,
               "dlev_lsb_mv": 1.0}
    with pytest.raises(KeyError):
        lane.dac_codes({"ctle1": 0, "ctle2": 0, "h1_mv": 1.0, "dlev_mv": 1.0}, figures)


# block figures from the staircase sweeps

LIMIT = 0.55


def fake_transfers(gain=1.3, steps=(2.5, 1.3, 0.8), threshold0=0.2, dlev_step=9.5, sign=1.0):
    """Stand-ins for dc_transfer and dc_transfers: a tanh summer whose taps and threshold
    shift known amounts."""
    def transfer(ctx, name, codes, probe, clock_high=True, span=0.1, points=41):
        vin = np.linspace(-span, span, points)
        out = LIMIT * np.tanh(gain * vin / LIMIT)
        for index, tap in enumerate(("tap1", "tap2", "tap3")):
            out = out - sign * steps[index] * 1e-3 * codes.get(tap, 0)
        if probe == lane.PREAMPLIFIER:
            threshold = (threshold0 + dlev_step * codes.get("dlev", 0)) * 1e-3
            return vin, 0.33 * (LIMIT * np.tanh(gain * vin / LIMIT) - threshold)
        return vin, out

    def transfers(ctx, name, codes, probes, clock_high=True, span=0.1, points=41):
        outputs = [transfer(ctx, name, codes, probe, clock_high, span, points) for probe in probes]
        return outputs[0][0], [out for _, out in outputs]
    return transfer, transfers


def fake_sweeps(monkeypatch, **settings):
    transfer, transfers = fake_transfers(**settings)
    monkeypatch.setattr(lane, "dc_transfer", transfer)
    monkeypatch.setattr(lane, "dc_transfers", transfers)


def test_summer_figures_known_answer(monkeypatch):
    fake_sweeps(monkeypatch)
    figures = lane.summer_figures(None)
    assert figures["summer_gain"] == pytest.approx(1.3, rel=2e-3)
    assert figures["summer_limit_mv"] == pytest.approx(LIMIT * 1e3, rel=0.02)
    assert figures["tap1_lsb_mv"] == pytest.approx(2.5, rel=1e-6)
    assert figures["tap2_lsb_mv"] == pytest.approx(1.3, rel=1e-6)
    assert figures["tap3_lsb_mv"] == pytest.approx(0.8, rel=1e-6)
    assert figures["threshold_0_mv"] == pytest.approx(0.2, abs=1e-3)
    assert figures["dlev_lsb_mv"] == pytest.approx(9.5, rel=1e-3)
    # L tanh(g v / L) falls 10% under g v where tanh(x) = 0.9 x
    x = optimize.brentq(lambda x: np.tanh(x) - 0.9 * x, 0.1, 1.0)
    assert figures["summer_compression_mv"] == pytest.approx(x * LIMIT / 1.3 * 1e3, rel=2e-3)


def test_summer_figures_need_the_compression_inside_the_sweep(monkeypatch):
    # a summer four times as wide stays within 10% of straight over the +-300 mV sweep
    monkeypatch.setitem(globals(), "LIMIT", 4 * LIMIT)
    fake_sweeps(monkeypatch)
    with pytest.raises(lane.LaneError, match="compression"):
        lane.summer_figures(None)


def test_summer_figures_refuse_a_reversed_tap(monkeypatch):
    fake_sweeps(monkeypatch, sign=-1.0)
    with pytest.raises(lane.LaneError):
        lane.summer_figures(None)


def test_summer_figures_need_a_threshold_crossing(monkeypatch):
    # a threshold beyond the sweep: the preamplifier never crosses zero
    fake_sweeps(monkeypatch, threshold0=900.0)
    with pytest.raises(lane.LaneError):
        lane.summer_figures(None)



# the budget inside the benches

BUDGET_FIGURES = {"summer_compression_mv": 240.0}


def noise_file(path, with_noise=True):
    freq = np.geomspace(10e6, 100e9, 60)
    arrays = {"freq": freq, "gain": np.ones((8, 8, freq.size), dtype=complex)}
    if with_noise:
        arrays.update(noise_freq=np.geomspace(10e6, 50e9, 40), noise_density=np.full((8, 8, 40), 5e-12))
    np.savez(path, **arrays)
    return path


def budget_context(tmp_path, channel="specification"):
    return types.SimpleNamespace(corner="tt", dir=tmp_path, cpu={}, channel=channel)


def fake_budget(met, seen=None):
    def run(corner, out_dir, plot=None, ctle_file=None, summer_linear_mv=None, noise_v=None,
            channel="specification"):
        if seen is not None:
            seen.update(level=summer_linear_mv, noise=noise_v, ctle_file=ctle_file, channel=channel)
        return {"ctle1": 2, "ctle2": 3, "rules_met": met, "pairs_meeting_rules": 4 if met else 0,
                "rules_broken": [] if met else ["residual within its limit"],
                "h1_mv": -5.0, "h2_mv": -9.0, "h3_mv": -4.0, "dlev_mv": 170.0}
    return run


def test_budget_takes_the_runs_noise_and_measured_compression(tmp_path, monkeypatch):
    seen = {}
    monkeypatch.setattr(lane.budget, "run", fake_budget(True, seen))
    ctle = noise_file(tmp_path / "ctle.npz")
    codes = lane.equaliser_codes(budget_context(tmp_path), ctle, BUDGET_FIGURES)
    assert codes["rules_met"]
    assert seen["level"] == 240.0
    assert seen["noise"].shape == (8, 8)
    assert seen["noise"][4, 1] == pytest.approx(5e-12 * np.sqrt(40e9 - 10e6), rel=1e-3)


def test_budget_without_a_pair_meeting_its_rules_stops_the_bench(tmp_path, monkeypatch):
    monkeypatch.setattr(lane.budget, "run", fake_budget(False))
    with pytest.raises(lane.LaneError, match="no CTLE pair meets its rules"):
        lane.equaliser_codes(budget_context(tmp_path), noise_file(tmp_path / "ctle.npz"), BUDGET_FIGURES)


def test_budget_without_its_gate_returns_the_best_pair_and_the_broken_rules(tmp_path, monkeypatch):
    seen = {}
    monkeypatch.setattr(lane.budget, "run", fake_budget(False, seen))
    codes = lane.equaliser_codes(budget_context(tmp_path, "loss_20db"), noise_file(tmp_path / "ctle.npz"),
                                 BUDGET_FIGURES, gate=False)
    assert (codes["ctle1"], codes["ctle2"]) == (2, 3) and not codes["rules_met"]
    assert codes["rules_broken"] == ["residual within its limit"]
    assert seen["channel"] == "loss_20db"


def test_budget_that_does_not_report_its_rules_stops_the_bench(tmp_path, monkeypatch):
    monkeypatch.setattr(lane.budget, "run", lambda *args, **kwargs: {"ctle1": 2, "ctle2": 3})
    with pytest.raises(lane.LaneError):
        lane.equaliser_codes(budget_context(tmp_path), noise_file(tmp_path / "ctle.npz"), BUDGET_FIGURES)


def test_budget_needs_the_runs_noise_and_compression(tmp_path, monkeypatch):
    monkeypatch.setattr(lane.budget, "run", fake_budget(True))
    ctx = budget_context(tmp_path)
    with pytest.raises(lane.LaneError, match="no noise"):
        lane.equaliser_codes(ctx, noise_file(tmp_path / "plain.npz", with_noise=False), BUDGET_FIGURES)
    garbled = tmp_path / "garbled.npz"
    garbled.write_text("not a numpy file")
    with pytest.raises(lane.LaneError):
        lane.equaliser_codes(ctx, garbled, BUDGET_FIGURES)
    with pytest.raises(lane.LaneError):
        lane.equaliser_codes(ctx, tmp_path / "missing.npz", BUDGET_FIGURES)
    with pytest.raises(lane.LaneError, match="compression"):
        lane.equaliser_codes(ctx, noise_file(tmp_path / "ctle.npz"), {})


def test_budget_refuses_a_garbled_compression_level(tmp_path):
    with pytest.raises(lane.LaneError):
        lane.equaliser_codes(budget_context(tmp_path), noise_file(tmp_path / "ctle.npz"),
                             {"summer_compression_mv": float("nan")})


def benches_up_to_the_budget(tmp_path, monkeypatch, order):
    """Both benches' steps before the budget as fakes; later steps must not be reached."""
    ctle = noise_file(tmp_path / "ctle.npz")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setattr(lane.Context, "by_hand", classmethod(
        lambda cls, corner, run_dir, channel="specification": budget_context(tmp_path, channel)))
    monkeypatch.setattr(lane, "check_ip", lambda ctx: order.append("ip"))
    monkeypatch.setattr(lane, "ctle_response", lambda ctx: order.append("ctle") or ctle)
    monkeypatch.setattr(lane, "summer_figures", lambda ctx: order.append("summer") or dict(BUDGET_FIGURES))

    def later(*args, **kwargs):
        raise AssertionError("a step after the budget ran")
    for name in ("clock_figures", "model_parameters", "lane_codes"):
        monkeypatch.setattr(lane, name, later)


def test_the_lane_stops_when_no_pair_meets_the_rules(tmp_path, monkeypatch):
    order = []
    benches_up_to_the_budget(tmp_path, monkeypatch, order)
    monkeypatch.setattr(lane.budget, "run", fake_budget(False))
    with pytest.raises(lane.LaneError, match="no CTLE pair meets its rules"):
        lane.main(["lane", "--corner", "tt", "--dir", str(tmp_path)])
    assert order == ["ip", "ctle", "summer"]


MODEL_RUNS = {"train": {"training_us": 127.0, "prbs31_errors": 0.0, "prbs31_bits": 1000320.0,
                        "inner_eye_mv": 250.0},
              "ramp": {"tracking_margin_pct": 72.0, "trained_margin_mv": 280.0, "worst_margin_mv": 200.0}}
MODEL_FIGURES = dict(BUDGET_FIGURES, summer_gain=1.25, tap1_lsb_mv=5.0, tap2_lsb_mv=2.5, tap3_lsb_mv=1.5,
                     dlev_lsb_mv=5.0)


def model_bench_past_the_budget(tmp_path, monkeypatch, order):
    benches_up_to_the_budget(tmp_path, monkeypatch, order)
    monkeypatch.setattr(lane, "summer_figures", lambda ctx: order.append("summer") or dict(MODEL_FIGURES))
    monkeypatch.setattr(lane.budget, "run", fake_budget(False))
    monkeypatch.setattr(lane, "model_parameters",
                        lambda ctx, codes, ctle_file, figures: order.append("parameters") or tmp_path / "p.txt")

    def run_model(parameters, scenario, seed=1, codes=None, executable=None):
        order.append(scenario)
        return MODEL_RUNS[scenario], 1.0, ""
    monkeypatch.setattr(lane.mp, "run_model", run_model)


def test_the_model_bench_trains_past_the_rules_and_then_fails_on_the_specifications_channel(
        tmp_path, monkeypatch, capsys):
    order = []
    model_bench_past_the_budget(tmp_path, monkeypatch, order)
    with pytest.raises(lane.LaneError, match="no CTLE pair meets its rules"):
        lane.main(["model", "--corner", "tt", "--dir", str(tmp_path)])
    assert order == ["ip", "ctle", "summer", "parameters", "train", "ramp"]
    printed = capsys.readouterr().out
    assert "tracking_margin_pct = 72" in printed and "budget_rules_met = 0" in printed


def test_the_model_bench_trains_and_reports_on_a_channel_past_the_specifications(tmp_path, monkeypatch, capsys):
    order = []
    model_bench_past_the_budget(tmp_path, monkeypatch, order)
    assert lane.main(["model", "--corner", "tt", "--dir", str(tmp_path), "--channel", "loss_20db"]) == 0
    assert order[-2:] == ["train", "ramp"]
    printed = capsys.readouterr().out
    assert "budget_rules_met = 0" in printed and "budget rule broken: residual within its limit" in printed
    assert "worst_margin_mv = 200" in printed


def test_only_the_model_bench_by_hand_takes_another_channel(tmp_path, monkeypatch):
    order = []
    benches_up_to_the_budget(tmp_path, monkeypatch, order)
    with pytest.raises(SystemExit):
        lane.main(["lane", "--corner", "tt", "--dir", str(tmp_path), "--channel", "loss_20db"])
    assert order == []


# decision point of the error latch at the trained code

def fake_lifted_sweep(point_mv, lift_v=0.14, seen=None):
    """A summer with h2 and h3 lifting its output, and a preamplifier that crosses zero at
    point_mv of summer output."""
    def transfers(ctx, name, codes, probes, clock_high=True, span=0.1, points=41):
        if seen is not None:
            seen.append(dict(codes, span=span))
        vin = np.linspace(-span, span, points)
        lift = -lift_v * np.sign(codes.get("tap2", 0))
        s0 = LIMIT * np.tanh(1.3 * vin / LIMIT) + lift
        return vin, [s0, 0.4 * (s0 - point_mv * 1e-3)]
    return transfers


def test_decision_point_known_answer(monkeypatch):
    seen = []
    monkeypatch.setattr(lane, "dc_transfers", fake_lifted_sweep(425.0, seen=seen))
    figures = lane.decision_point(None, 43)
    assert figures == {"threshold_code": 43, "threshold_trained_mv": pytest.approx(425.0, abs=0.5)}
    # the lift raises s0 for a positive threshold and lowers it for a negative one
    assert seen[0]["dlev"] == 43 and seen[0]["tap2"] == seen[0]["tap3"] == -lane.LIFT_CODE
    monkeypatch.setattr(lane, "dc_transfers", fake_lifted_sweep(-380.0, seen=seen))
    assert lane.decision_point(None, -40)["threshold_trained_mv"] == pytest.approx(-380.0, abs=0.5)
    assert seen[1]["tap2"] == lane.LIFT_CODE


def test_decision_point_beyond_the_sweep_fails(monkeypatch):
    monkeypatch.setattr(lane, "dc_transfers", fake_lifted_sweep(900.0))
    with pytest.raises(lane.LaneError):
        lane.decision_point(None, 60)


def test_decision_point_refuses_a_broken_sweep():
    s0 = np.linspace(-0.3, 0.3, 41)
    with pytest.raises(lane.LaneError):
        lane.crossing_mv(s0, np.full(41, np.nan), 10)
    with pytest.raises(lane.LaneError):
        lane.crossing_mv(np.minimum(s0, 0.05), s0 - 0.1, 10)
    with pytest.raises(lane.LaneError):
        lane.crossing_mv(s0, np.sin(40 * s0), 10)


# L1 aperture from the vernier

def vernier_record(aperture, cycles=41, first=-20e-12, step=1e-12, invert=False, period=2 * lane.UI):
    """A summer that crosses zero at first + n (period + step) after each rising clock
    crossing, alternately up and down, and an L1 that holds the summer's sign at the
    crossing plus `aperture`, from 10 ps after the crossing; 0.1 ps grid."""
    start = 100e-12
    time = np.arange(0.0, start + (cycles + 1) * period, 0.1e-12)
    clock = np.sin(2 * np.pi * (time - start) / period)
    crossings = start + np.arange(cycles) * period + first + np.arange(cycles) * step
    summer = np.full(time.size, -0.2)
    for index, crossing in enumerate(crossings):
        sign = 1.0 if index % 2 == 0 else -1.0
        summer = np.where(time >= crossing - 0.5 * period / 2, sign * 0.2 * np.tanh((time - crossing) / 5e-12), summer)
    cycle = np.floor((time - start - 10e-12) / period).astype(int)
    held = np.interp(start + np.clip(cycle, 0, None) * period + aperture, time, summer)
    decision = np.where(cycle >= 0, np.sign(held), -1.0) * (-1.0 if invert else 1.0)
    return time, clock, summer, decision


def test_vernier_known_aperture():
    time, clock, summer, decision = vernier_record(3.3e-12)
    offsets, rising, decisions = lane.vernier_cycles(time, clock, summer, decision, 50e-12)
    assert offsets.size == 41
    assert np.allclose(offsets, -20e-12 + np.arange(41) * 1e-12, atol=0.05e-12)
    assert list(rising[:4]) == [True, False, True, False]
    aperture, (up, down) = lane.aperture_from_cycles(offsets, rising, decisions)
    # rising transitions sit at even offsets, falling ones at odd offsets
    assert up == pytest.approx(3e-12, abs=0.05e-12)
    assert down == pytest.approx(4e-12, abs=0.05e-12)
    assert aperture == pytest.approx(3.5e-12, abs=0.05e-12)


def test_vernier_follows_a_negative_aperture():
    time, clock, summer, decision = vernier_record(-7.6e-12)
    aperture, _ = lane.aperture_from_cycles(*lane.vernier_cycles(time, clock, summer, decision, 50e-12))
    assert aperture == pytest.approx(-7.5e-12, abs=0.05e-12)


def test_vernier_refuses_an_inverted_latch():
    time, clock, summer, decision = vernier_record(3.3e-12, invert=True)
    with pytest.raises(lane.LaneError):
        lane.aperture_from_cycles(*lane.vernier_cycles(time, clock, summer, decision, 50e-12))


def test_vernier_refuses_an_aperture_outside_the_sweep():
    time, clock, summer, decision = vernier_record(30e-12)
    with pytest.raises(lane.LaneError):
        lane.aperture_from_cycles(*lane.vernier_cycles(time, clock, summer, decision, 50e-12))


def test_vernier_refuses_a_garbled_or_missing_record():
    time, clock, summer, decision = vernier_record(3.3e-12)
    offsets, rising, decisions = lane.vernier_cycles(time, clock, summer, decision, 50e-12)
    garbled = decisions.copy()
    garbled[[4, 36]] = ~garbled[[4, 36]]
    with pytest.raises(lane.LaneError):
        lane.aperture_from_cycles(offsets, rising, garbled)
    with pytest.raises(lane.LaneError):
        lane.aperture_from_cycles(*lane.vernier_cycles(time, clock, np.full(time.size, 0.2), decision, 50e-12))
    with pytest.raises(lane.LaneError):
        lane.flip_offset(offsets[:-1], decisions)
    with pytest.raises((lane.LaneError, lc.MeasurementError)):
        lane.vernier_cycles(time, clock[:-5], summer, decision, 50e-12)


def test_vernier_wave_walks_the_summer_crossing():
    wave = lane.vernier_wave(2.0005387e-6, 17.3e-12, cycles=5)
    values = [float(word) for word in wave[len("pwl("):-1].split()]
    times, levels = np.array(values[0::2]), np.array(values[1::2])
    middles = (times[1::2] + times[2::2]) / 2
    expected = 2.0005387e-6 + np.arange(5) * (2 * lane.UI + lane.VERNIER_STEP) + lane.VERNIER_FIRST - 17.3e-12
    # full precision: a rounded corner at a 2 us offset would move a transition by picoseconds
    assert np.max(np.abs(middles - expected)) < 1e-20
    assert list(levels[:5]) == [-0.1, -0.1, 0.1, 0.1, -0.1]
    assert np.all(np.diff(times) > 0)


# the run plan

def test_plan_switches_the_threshold_between_two_bits():
    plan = lane.run_plan({}, FIGURES, BUDGET)
    offset = (plan["dlev_switch"] - lane.TX_START - plan["at_summer"]) / lane.UI
    assert offset == pytest.approx(round(offset), abs=1e-9)
    middle = (plan["first"] + plan["stop"]) / 2
    assert abs(plan["dlev_switch"] - middle) <= lane.UI


def test_plan_follows_the_summer_delay():
    later = lane.run_plan({}, dict(FIGURES, summer_delay_ps=28.0), BUDGET)
    plan = lane.run_plan({}, FIGURES, BUDGET)
    assert later["at_summer"] - plan["at_summer"] == pytest.approx(10e-12, abs=1e-15)
    assert (later["clock_delay"] - plan["clock_delay"]) % (2 * lane.UI) == pytest.approx(10e-12, abs=1e-15)


def test_plan_needs_the_budget_peak():
    with pytest.raises(KeyError):
        lane.run_plan({}, FIGURES, {"channel_delay_ps": 9752.0, "sample_ps": 0})


# the compare on an ideal lane

AMPLITUDE = 0.3
LATENCY = 37
VDD = 1.2
VCC = 2.5


def ideal_lane(plan, flip_stream_bit=None, swap_phases=False, low_one=None, wrong_at_crossing=False):
    """Waveforms of a lane that decides every bit right, on a 1 ps grid; the I clock crosses
    the aperture delay ahead of each bit's middle at the summer."""
    ui = lane.UI
    bits = plan["bits"].astype(np.int8)
    time = np.arange(0.0, plan["stop"], 1e-12)
    start = lane.TX_START + plan["at_summer"]
    data = {"time": time}

    # summer outputs hold the bit at the summer; the I clock rises on even bits
    index = np.clip(np.rint((time - start) / ui).astype(int), 0, bits.size - 1)
    summer = AMPLITUDE * (2.0 * bits[index] - 1)
    if low_one is not None:
        summer = np.where((index == low_one) & (bits[index] == 1), 0.05, summer)
    for phase in range(2):
        data[f"v(xlane.s{phase}p)"] = summer / 2
        data[f"v(xlane.s{phase}n)"] = -summer / 2
    clock = np.sin(np.pi * (time - start + plan["aperture"]) / ui)
    data["v(xlane.k0p)"], data["v(xlane.k0n)"] = clock / 2, -clock / 2
    if wrong_at_crossing:
        # the summer reads the other bit within 2 ps of every clock crossing
        near = np.abs((time - start + plan["aperture"] + ui / 2) % ui - ui / 2) < 2e-12
        for phase in range(2):
            for side in "pn":
                wave = data[f"v(xlane.s{phase}{side})"]
                data[f"v(xlane.s{phase}{side})"] = np.where(near, -wave, wave)

    # L1 of each phase holds its last bit; the error latch agrees with L1 0
    for phase, name in ((0, "d0"), (1, "d1")):
        held = 2 * np.floor((time - start - phase * ui) / (2 * ui)).astype(int) + phase
        held = np.clip(held, 0, bits.size - 1)
        level = AMPLITUDE * (2.0 * bits[held] - 1)
        data[f"v(xlane.{name}p)"], data[f"v(xlane.{name}n)"] = level / 2, -level / 2
        if phase == 0:
            # the error latch holds its decision for less than a UI, and reads wrong after it
            valid = ((time - start) % (2 * ui) >= 0.3 * ui) & ((time - start) % (2 * ui) < 1.0 * ui)
            error = np.where(valid, level, -level)
            data["v(xlane.ep)"], data["v(xlane.en)"] = error / 2, -error / 2

    # L3 outputs a UI later, each changing 0.7 UI after an edge of the 4 GHz clock
    k4 = np.sin(np.pi * (time - start) / (2 * ui))
    data["v(xlane.k4p)"], data["v(xlane.k4n)"] = k4 / 2, -k4 / 2
    for phase in range(2):
        held = 2 * np.floor((time - start - phase * ui - 0.7 * ui) / (2 * ui)).astype(int) + phase
        level = AMPLITUDE * (2.0 * bits[np.clip(held, 0, bits.size - 1)] - 1)
        data[f"v(xlane.l3_{phase}p)"], data[f"v(xlane.l3_{phase}n)"] = level / 2, -level / 2

    # eight 2 Gb/s streams, changing half a cycle away from the falling clk2g edges
    cycle = lane.CYCLE
    first_edge = plan["window"][0] - 0.5 * cycle
    clk2g = np.where(((time - first_edge) % cycle) < cycle / 2, 0.0, VDD)
    data["v(clk2g)"] = clk2g
    count = np.floor((time - first_edge + cycle / 2) / cycle).astype(int)
    for stream in range(8):
        phase, position = divmod(stream, 4)
        if swap_phases:
            phase = 1 - phase
        line = np.clip(8 * count + 2 * position + phase + LATENCY, 0, bits.size - 1)
        value = bits[line].astype(float)
        if flip_stream_bit is not None and stream == flip_stream_bit[0]:
            value = np.where(count == flip_stream_bit[1], 1 - value, value)
        data[f"v(st{stream})"] = VDD * value

    # two deserialisers: the word launched at a falling clk250 edge holds the 8 cycles ending
    # 8 cycles before it
    word = 8 * cycle
    clk250 = np.where(((time - first_edge - 0.25 * cycle) % word) < word / 2, VDD, 0.0)
    data["v(clk250)"] = clk250
    launches = np.floor((time - first_edge - 0.25 * cycle - word / 2) / word).astype(int)
    for stream in (0, 4):
        phase, position = divmod(stream, 4)
        for bit in range(8):
            cycle_index = 8 * launches + bit
            line = np.clip(8 * cycle_index + 2 * position + phase + LATENCY, 0, bits.size - 1)
            data[f"v(q{stream}_{bit})"] = VDD * bits[line].astype(float)

    # supplies and pads
    data["i(vvcc)"] = np.full(time.size, -0.080)
    data["i(vvdd)"] = np.full(time.size, -0.010)
    data["i(vvddd)"] = np.full(time.size, -0.001)
    data["v(inp)"] = np.full(time.size, 0.002)
    data["v(inn)"] = np.zeros(time.size)
    return data


CODES = {"dlev": 20}
CONTEXT = types.SimpleNamespace(vdd=VDD, vcc=VCC)


@pytest.fixture(scope="module")
def plan():
    return lane.run_plan({}, FIGURES, BUDGET)


def test_ideal_lane_has_no_errors(plan):
    results = lane.measure(CONTEXT, plan, CODES, FIGURES, ideal_lane(plan))
    assert results["bit_errors"] == 0
    assert results["l1_errors"] == 0
    assert results["bits_compared"] >= 508
    assert results["deser_bits_compared"] > 0
    assert results["eye_height_mv"] == pytest.approx(2 * AMPLITUDE * 1e3, rel=1e-6)
    assert results["err_zero_threshold_mismatches"] == 0
    assert results["err_threshold_mismatches"] == 0
    assert results["err_threshold_samples"] > 0
    assert results["pad_mean_abs_mv"] == pytest.approx(2.0, rel=1e-6)
    expected = (0.080 * VCC + 0.010 * VDD + 0.004 * VDD) / 16e9 * 1e12
    assert results["energy_pj"] == pytest.approx(expected, rel=1e-6)
    assert results["vdd_ma"] == pytest.approx(14.0, rel=1e-6)
    # phase 1 changes a UI after phase 0, so 1.7 UI after the 4 GHz edge
    for phase, setup in ((0, 1.3), (1, 0.3)):
        assert results[f"phase{phase}_setup_ps"] == pytest.approx(setup * lane.UI * 1e12, abs=1.0)
        assert results[f"phase{phase}_hold_ps"] == pytest.approx((2 - setup) * lane.UI * 1e12, abs=1.0)


def test_one_stream_bit_is_one_error(plan):
    results = lane.measure(CONTEXT, plan, CODES, FIGURES, ideal_lane(plan, flip_stream_bit=(3, 40)))
    assert results["stream_errors"] == 1


def test_swapped_phases_fail(plan):
    results = lane.measure(CONTEXT, plan, CODES, FIGURES, ideal_lane(plan, swap_phases=True))
    assert results["bit_errors"] > 50


def test_a_low_one_closes_the_eye_by_its_level(plan):
    target = int(np.rint((plan["first"] + 3e-9 - lane.TX_START - plan["at_summer"]) / lane.UI))
    bits = plan["bits"]
    while bits[target] != 1:
        target += 1
    results = lane.measure(CONTEXT, plan, CODES, FIGURES, ideal_lane(plan, low_one=target))
    assert results["eye_height_mv"] == pytest.approx((0.05 + AMPLITUDE) * 1e3, rel=1e-6)


def test_eye_is_read_at_the_aperture_after_the_crossing(plan):
    results = lane.measure(CONTEXT, plan, CODES, FIGURES, ideal_lane(plan, wrong_at_crossing=True))
    assert results["eye_height_mv"] == pytest.approx(2 * AMPLITUDE * 1e3, rel=1e-6)
    assert results["l1_errors"] == 0
    # under 2 ps of good summer ahead of the instant, half a UI after it
    assert 0.5 < results["eye_width_ui"] < 0.5 + 2e-12 / lane.UI
    early = dict(plan, aperture=0.0)
    results = lane.measure(CONTEXT, early, CODES, FIGURES, ideal_lane(plan, wrong_at_crossing=True))
    assert results["eye_height_mv"] < 0


def test_threshold_check_uses_the_measured_point(plan):
    # an error latch that never fires: right for a decision point of 350 mV above the
    # 300 mV summer, wrong for the 101 mV that the dLev step extrapolates to
    data = ideal_lane(plan)
    data["v(xlane.ep)"] = np.full(data["time"].size, -0.15)
    data["v(xlane.en)"] = np.full(data["time"].size, 0.15)
    results = lane.measure(CONTEXT, plan, CODES, dict(FIGURES, threshold_trained_mv=350.0), data)
    assert results["err_threshold_mismatches"] == 0
    assert results["err_threshold_samples"] > 50
    results = lane.measure(CONTEXT, plan, CODES, FIGURES, data)
    assert results["err_threshold_mismatches"] > 0.3 * results["err_threshold_samples"]


def test_threshold_check_reads_the_error_latch_instant(plan):
    # the summer reads the other bit within 2 ps of each crossing, and the error latch
    # samples 4 ps after it
    data = ideal_lane(plan, wrong_at_crossing=True)
    results = lane.measure(CONTEXT, plan, CODES, FIGURES, data)
    assert results["err_threshold_mismatches"] == 0
    results = lane.measure(CONTEXT, plan, CODES, dict(FIGURES, err_aperture_ps=0.0), data)
    assert results["err_threshold_mismatches"] > 0.3 * results["err_threshold_samples"]
    with pytest.raises(KeyError):
        lane.measure(CONTEXT, plan, CODES, {key: value for key, value in FIGURES.items()
                                            if key != "err_aperture_ps"}, data)


def test_threshold_check_needs_the_lane_code(plan):
    with pytest.raises(lane.LaneError):
        lane.measure(CONTEXT, plan, {"dlev": 21}, FIGURES, ideal_lane(plan))
    with pytest.raises(KeyError):
        lane.measure(CONTEXT, plan, CODES, {key: value for key, value in FIGURES.items()
                                            if key != "threshold_trained_mv"}, ideal_lane(plan))


def test_a_missing_waveform_fails(plan):
    data = ideal_lane(plan)
    del data["v(q4_7)"]
    with pytest.raises(KeyError):
        lane.measure(CONTEXT, plan, CODES, FIGURES, data)


def test_a_stopped_clk2g_fails(plan):
    data = ideal_lane(plan)
    data["v(clk2g)"] = np.zeros(data["time"].size)
    with pytest.raises((lane.LaneError, lc.MeasurementError)):
        lane.measure(CONTEXT, plan, CODES, FIGURES, data)



# eye of the lane: the lower of the two phases

def phase_summer(data, plan, phase, low_one=None, delay=0.0):
    """Replace one phase's summer output with the ideal one, optionally with a low one on
    a bit of that phase and every transition `delay` late."""
    ui = lane.UI
    bits = plan["bits"].astype(np.int8)
    time = data["time"]
    start = lane.TX_START + plan["at_summer"]
    index = np.clip(np.rint((time - delay - start) / ui).astype(int), 0, bits.size - 1)
    summer = AMPLITUDE * (2.0 * bits[index] - 1)
    if low_one is not None:
        summer = np.where((index == low_one) & (bits[index] == 1), 0.05, summer)
    data[f"v(xlane.s{phase}p)"] = summer / 2
    data[f"v(xlane.s{phase}n)"] = -summer / 2


def sampled_one(plan, phase):
    """A bit of value one that the given phase samples, a few ns into the compared window."""
    target = int(np.rint((plan["first"] + 3e-9 - lane.TX_START - plan["at_summer"]) / lane.UI))
    target += (target - phase) % 2
    while plan["bits"][target] != 1:
        target += 2
    return target


# An ideal phase opens over +-31 ps (the eye search stops at half a UI each side); one whose
# transitions come 12 ps late closes 12 ps sooner on the left.
FULL_WIDTH_UI = 124 * 0.5e-12 / 62.5e-12
LATE_WIDTH_UI = (31.25e-12 - 12e-12 + 31e-12) / 62.5e-12


@pytest.mark.parametrize("low_phase, late_phase", [(0, 1), (1, 0), (0, 0), (1, 1)])
def test_lane_eye_is_the_lower_phase_in_either_order(plan, low_phase, late_phase):
    data = ideal_lane(plan)
    other = 1 - low_phase
    phase_summer(data, plan, low_phase, low_one=sampled_one(plan, low_phase),
                 delay=12e-12 if late_phase == low_phase else 0.0)
    if late_phase != low_phase:
        phase_summer(data, plan, other, delay=12e-12)
    results = lane.measure(CONTEXT, plan, CODES, FIGURES, data)
    assert results["eye_height_mv"] == pytest.approx((0.05 + AMPLITUDE) * 1e3, rel=1e-6)
    assert results["eye_width_ui"] == pytest.approx(LATE_WIDTH_UI, abs=0.02)


@pytest.mark.parametrize("phase", [0, 1])
def test_lane_eye_of_one_clean_phase_does_not_hide_the_other(plan, phase):
    data = ideal_lane(plan)
    clean = lane.measure(CONTEXT, plan, CODES, FIGURES, data)
    assert clean["eye_width_ui"] == pytest.approx(FULL_WIDTH_UI, abs=0.02)
    phase_summer(data, plan, phase, low_one=sampled_one(plan, phase))
    results = lane.measure(CONTEXT, plan, CODES, FIGURES, data)
    assert results["eye_height_mv"] == pytest.approx((0.05 + AMPLITUDE) * 1e3, rel=1e-6)
    assert results["eye_width_ui"] == pytest.approx(FULL_WIDTH_UI, abs=0.02)
