import json
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
for folder in ("bench", "budget", "channel"):
    if str(ROOT / folder) not in sys.path:
        sys.path.insert(0, str(ROOT / folder))

import budget  # noqa: E402
import channel_check  # noqa: E402
import ctle_ac  # noqa: E402
import make_channel  # noqa: E402
import sslms  # noqa: E402
import transmitter  # noqa: E402


# PRBS generators

def as_text(bits):
    return "".join(str(int(bit)) for bit in bits)


def test_prbs7_is_x7_x6_1_from_all_ones():
    bits = transmitter.prbs7(300).astype(int)
    # the seed's seven ones are the bits before the first
    history = np.concatenate([np.ones(7, dtype=int), bits])
    assert np.array_equal(history[7:], history[:-7] ^ history[1:-6])
    # first word of x^7 + x^6 + 1 from all ones: six zeros, then the first one
    assert as_text(bits[:16]) == "0000001000001100"
    assert as_text(bits[:7]) != as_text(transmitter.prbs7(7, seed=0x3F))


def test_prbs7_first_word_and_period():
    bits = transmitter.prbs7(3 * 127)
    assert as_text(bits[:16]) == "0000001000001100"
    assert np.array_equal(bits[:127], bits[127:254])
    assert not any(np.array_equal(bits[:127], bits[shift:shift + 127]) for shift in range(1, 127))
    assert bits[:127].sum() == 64


def test_prbs31_first_bits():
    expected = "0" * 28 + "111" + "0" * 25 + "111111"
    assert as_text(transmitter.prbs31(len(expected))) == expected


def test_prbs_seed_changes_the_start():
    assert as_text(transmitter.prbs7(7, seed=0x01)) != as_text(transmitter.prbs7(7))


@pytest.mark.parametrize("order, seed", [(9, None), (7, 0), (7, 0x80), (31, -1)])
def test_prbs_refuses_bad_order_or_seed(order, seed):
    with pytest.raises(ValueError):
        transmitter.prbs(order, 10, seed)


# transmitter PWL

def test_pwl_edges_land_on_the_boundaries():
    ui, edge, start = 62.5e-12, 15e-12, 1e-9
    times, values = transmitter.pwl_points(transmitter.bit_levels([1, 1, 0, 1]), start, ui, edge)
    boundaries = [start, start + 2 * ui, start + 3 * ui]
    assert np.allclose(times[1::2], [b - edge / 2 for b in boundaries])
    assert np.allclose(times[2::2], [b + edge / 2 for b in boundaries])
    assert np.allclose(values, [0, 0, 0.4, 0.4, -0.4, -0.4, 0.4])
    probe = np.array([start - 10e-12, start, start + ui / 2, start + 2.5 * ui, start + 3.5 * ui])
    assert np.allclose(transmitter.emf_waveform(transmitter.bit_levels([1, 1, 0, 1]), start, probe,
                                                ui, edge), [0, 0.2, 0.4, -0.4, 0.4])


def test_pwl_idle_through_the_operating_point_and_mirror_side():
    text = transmitter.netlist(transmitter.bit_levels([0, 1]), 200e-12, outp="a", outn="b", vct="ct")
    lines = text.splitlines()
    positive = next(i for i, line in enumerate(lines) if line.startswith("vtxp tx_emfp ct pwl("))
    negative = next(i for i, line in enumerate(lines) if line.startswith("vtxn tx_emfn ct pwl("))
    assert lines[positive + 1].startswith("+ 0 0 ")
    assert "-0.4" in lines[positive + 1] and "+ 0 0 " in lines[negative + 1]
    assert "rtxp tx_emfp a 50" in lines and "ctxn b 0 2e-13" in lines


@pytest.mark.parametrize("bits", [[0, 2, 1], ["a", "b"], [], [[0, 1], [1, 0]]])
def test_pwl_refuses_garbled_bits(bits):
    with pytest.raises(ValueError):
        transmitter.netlist(transmitter.bit_levels(bits), 1e-9)


@pytest.mark.parametrize("start, edge", [(1e-9, 70e-12), (5e-12, 15e-12), (1e-9, 0.0)])
def test_pwl_refuses_bad_timing(start, edge):
    with pytest.raises(ValueError):
        transmitter.pwl_points(transmitter.bit_levels([1, 0]), start, edge=edge)


# channel model

def test_channel_meets_its_loss_target():
    ladder = make_channel.build()
    loss = make_channel.insertion_loss_db(ladder, [1e9, 4e9, 8e9, 16e9])
    assert loss[2] == pytest.approx(16.0, abs=0.02)
    assert np.all(np.diff(loss) > 0)
    assert 3 < loss[0] < 7 and 22 < loss[3] < 32


def test_committed_netlist_is_the_generators_output():
    assert (ROOT / "channel" / "channel.sp").read_text() == make_channel.netlist(make_channel.build())


def test_channel_variants_keep_their_own_loss_and_the_lines_delay():
    lossy = make_channel.build("loss_20db")
    assert make_channel.insertion_loss_db(lossy, [8e9])[0] == pytest.approx(20.0, abs=1e-3)
    stepped = make_channel.build("package_step")
    assert make_channel.insertion_loss_db(stepped, [8e9])[0] == pytest.approx(16.0, abs=1e-3)
    impedance, delay = stepped.step
    assert stepped.delay + delay + make_channel.LADDER_DELAY == pytest.approx(stepped.line_delay)
    lines = make_channel.netlist(stepped, "package_step").splitlines()
    assert f"tpstep py ref op ref z0={impedance:g} td={delay:g} rel=10" in lines
    assert "tp px ref py ref z0=50 td={delay} rel=10" in lines
    assert "specification" in lines[0] and "not" in lines[0]
    with pytest.raises(KeyError):
        make_channel.build("no_such_channel")


def test_channel_subcircuit_ports():
    lines = (ROOT / "channel" / "channel.sp").read_text().splitlines()
    assert "generated by channel/make_channel.py" in lines[1]
    subckt = next(line for line in lines if line.startswith(".subckt"))
    assert subckt.split()[:7] == [".subckt", "channel", "ip", "in", "op", "on", "ref"]
    assert sum(line.startswith("t") and "rel=10" in line for line in lines) == 2


def test_pulse_matches_fft_of_s21(tmp_path):
    result = channel_check.compare(channel_check.run(tmp_path))
    assert result["worst_error"] < channel_check.TOLERANCE
    assert abs(result["peak_time_s"] - result["predicted_peak_time_s"]) <= 2e-12
    assert 0.10 < result["peak_v"] < 0.18


def write_check(path, simulated, predicted):
    time = np.arange(len(simulated)) * 1e-12
    np.savez(path, time=time, simulated=simulated, predicted=predicted)
    return path


def test_check_catches_a_factor_of_two(tmp_path):
    pulse = np.exp(-((np.arange(400) - 200) / 30.0) ** 2)
    good = channel_check.compare(write_check(tmp_path / "good.npz", pulse, pulse * 1.005))
    bad = channel_check.compare(write_check(tmp_path / "bad.npz", pulse, pulse * 2))
    late = channel_check.compare(write_check(tmp_path / "late.npz", pulse, np.roll(pulse, 20)))
    assert good["worst_error"] < channel_check.TOLERANCE
    assert bad["worst_error"] > channel_check.TOLERANCE
    assert late["worst_error"] > channel_check.TOLERANCE


def test_check_fails_without_a_usable_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        channel_check.compare(tmp_path / "absent.npz")
    with pytest.raises(ValueError):
        channel_check.compare(write_check(tmp_path / "short.npz", np.ones(5), np.ones(5)))
    with pytest.raises(ValueError):
        channel_check.compare(write_check(tmp_path / "flat.npz", -np.ones(400), -np.ones(400)))
    (tmp_path / "junk.npz").write_text("not a file of arrays")
    with pytest.raises(Exception):
        channel_check.compare(tmp_path / "junk.npz")


# cursors, residual and picking

def triangle(peak_index=1000, half_width=125, length=8000):
    index = np.arange(length)
    return np.maximum(0, 1 - np.abs(index - peak_index) / half_width)


def test_cursors_of_a_known_pulse():
    cursors = budget.cursors_at(triangle(), 1000, step=1e-12, ui=62.5e-12)
    main = budget.PRE_CURSORS
    assert cursors[main] == pytest.approx(1.0)
    assert cursors[main + 1] == pytest.approx(0.5)
    assert cursors[main - 1] == pytest.approx(0.5)
    assert cursors[main + 2] == pytest.approx(0.0)
    assert budget.residual(cursors) == pytest.approx(0.5)


def test_residual_counts_pre_cursors_and_the_tail_only():
    cursors = np.zeros(budget.PRE_CURSORS + budget.POST_CURSORS + 1)
    main = budget.PRE_CURSORS
    cursors[main] = 1.0
    cursors[main + 1:main + 4] = [0.4, -0.3, 0.2]
    cursors[main - 1] = -0.05
    cursors[main + 4] = -0.02
    cursors[-1] = 0.01
    assert budget.residual(cursors) == pytest.approx(0.08)


def test_sampling_instant_steps_off_a_spike_in_the_tail():
    pulse = triangle(1000, 62.5) + 0.5 * triangle(1250, 10)
    index, offset = budget.sampling_instant(pulse, step=1e-12, ui=62.5e-12)
    assert (index, offset) == (990, -10)


@pytest.mark.parametrize("order", [1, -1])
def test_best_pair_takes_the_highest_in_either_order(order):
    score = np.zeros((8, 8))
    score[2, 5] = 3.0 * order
    score[6, 1] = -3.0 * order
    assert budget.best_pair(score) == ((2, 5) if order > 0 else (6, 1))


def test_best_pair_breaks_ties_towards_low_codes_and_refuses_bad_tables():
    score = np.ones((8, 8))
    assert budget.best_pair(score) == (0, 0)
    with pytest.raises(ValueError):
        budget.best_pair(np.ones((8, 7)))
    score[3, 3] = np.nan
    with pytest.raises(ValueError):
        budget.best_pair(score)



# choice under the rules

def rule_tables(**broken):
    """Every rule met by every pair, except the (ctle1, ctle2) pairs listed per rule."""
    tables = {name: np.ones((8, 8), dtype=bool) for name in ("residual", "linear")}
    for name, pairs in broken.items():
        for pair in pairs:
            tables[name][pair] = False
    return tables


@pytest.mark.parametrize("order", [1, -1])
def test_choice_takes_the_best_pair_that_meets_the_rules_in_either_order(order):
    score = np.zeros((8, 8))
    score[1, 4] = 2.0 + order
    score[5, 2] = 2.0 - order
    score[7, 7] = 9.0
    first, second, met, broken = budget.choose_pair(score, rule_tables(linear=[(7, 7)]))
    assert (first, second) == ((1, 4) if order > 0 else (5, 2))
    assert met and broken == []


def test_choice_without_a_pair_meeting_the_rules_takes_the_best_and_says_which_it_breaks():
    score = np.zeros((8, 8))
    score[3, 6] = 1.0
    everything = [(a, b) for a in range(8) for b in range(8)]
    first, second, met, broken = budget.choose_pair(
        score, rule_tables(linear=everything, residual=[(3, 6), (0, 0)]))
    assert (first, second) == (3, 6)
    assert not met
    assert broken == ["residual", "linear"]
    # one rule broken everywhere is enough, even when the other holds at the chosen pair
    first, second, met, broken = budget.choose_pair(score, rule_tables(residual=everything))
    assert ((first, second), met, broken) == ((3, 6), False, ["residual"])


def test_choice_refuses_garbled_rules():
    score = np.zeros((8, 8))
    with pytest.raises(ValueError):
        budget.choose_pair(score, {})
    with pytest.raises(ValueError):
        budget.choose_pair(score, {"residual": np.ones((8, 7), dtype=bool)})
    with pytest.raises(ValueError):
        budget.choose_pair(score, {"residual": np.ones((8, 8))})
    with pytest.raises(ValueError):
        budget.choose_pair(np.full((8, 8), np.nan), rule_tables())


@pytest.mark.parametrize("level", ["abc", None, float("nan"), float("inf"), 0.0, -200.0, [1.0, 2.0]])
def test_garbled_compression_level_fails(level):
    with pytest.raises(ValueError):
        budget.checked_level(level)


@pytest.mark.parametrize("noise", [
    np.full((8, 7), 1e-3), np.full((8, 8), -1e-3), np.zeros((8, 8)), np.full((8, 8), np.nan),
    np.full((8, 8), "x"), None,
])
def test_garbled_noise_fails(noise):
    with pytest.raises(ValueError):
        budget.checked_noise(noise, "test")


def test_codes_that_still_make_errors_break_a_rule_instead_of_stopping(tmp_path, monkeypatch, capsys):
    # every decision checked after the restart reads as wrong
    checks = []

    def errors(decisions):
        checks.append(len(checks))
        return np.zeros(len(decisions), int) if len(checks) == 1 else np.ones(len(decisions), int)
    monkeypatch.setattr(budget.sslms, "prbs7_errors", errors)
    codes = budget.run("tt", tmp_path, ctle_file=write_ctle(tmp_path / "flat.npz"),
                       summer_linear_mv=400.0, noise_v=np.full((8, 8), 1e-3))
    assert codes["rules_met"] is False
    assert codes["rules_broken"][-1] == "error-free after the restart"
    assert "RULES NOT MET" in capsys.readouterr().out


def test_budget_on_a_channel_past_the_specifications(tmp_path):
    codes = budget.run("tt", tmp_path, ctle_file=write_ctle(tmp_path / "flat.npz"),
                       summer_linear_mv=400.0, noise_v=np.full((8, 8), 1e-3), channel="loss_20db")
    assert "loss_20db" in codes["channel"] and "not the specification" in codes["channel"]
    # 135.0 mV on the specification's channel
    assert codes["pads"]["h0_mv"] == pytest.approx(103.0, abs=0.5)


def test_budget_reports_when_no_pair_meets_the_rules(tmp_path, capsys):
    # a 50 mV compression level leaves every pair's PRBS7 level outside the summer's range
    codes = budget.run("tt", tmp_path, ctle_file=write_ctle(tmp_path / "flat.npz"),
                       summer_linear_mv=50.0, noise_v=np.full((8, 8), 1e-3))
    printed = capsys.readouterr().out
    assert codes["rules_met"] is False
    assert codes["pairs_meeting_rules"] == 0
    assert "summer input inside its linear range" in codes["rules_broken"]
    assert codes["summer_linear_mv"] == 50.0
    assert codes["summer_linear_source"].startswith("measured")
    assert codes["noise_mv_rms"] == pytest.approx(1.0)
    saved = json.loads((tmp_path / "codes_tt.json").read_text())
    assert saved["rules_met"] is False and saved["rules_broken"] == codes["rules_broken"]
    assert "RULES NOT MET" in printed and "summer input inside its linear range" in printed


def test_budget_refuses_garbled_measured_figures(tmp_path):
    ctle = write_ctle(tmp_path / "flat.npz")
    with pytest.raises(ValueError):
        budget.run("tt", tmp_path, ctle_file=ctle, summer_linear_mv=float("nan"))
    with pytest.raises(ValueError):
        budget.run("tt", tmp_path, ctle_file=ctle, noise_v=np.full((8, 8), -1e-3))
    assert not (tmp_path / "codes_tt.json").exists()


# signal level at the summer input

def rectangle(uis, height=1.0, length=9000):
    pulse = np.zeros(length)
    pulse[100:100 + int(uis * 62.5)] = height
    return pulse


@pytest.mark.parametrize("height", [1.0, -2.0])
def test_largest_level_of_eight_equal_cursors(height):
    # PRBS7 runs at most seven equal bits, so eight equal cursors reach 6, any data 8
    worst, bound = budget.largest_level(rectangle(8, height), step=1e-12, ui=62.5e-12)
    assert worst == pytest.approx(6 * abs(height), rel=1e-6)
    assert bound == pytest.approx(8 * abs(height), rel=1e-6)


def test_largest_level_of_one_cursor_is_its_height():
    worst, bound = budget.largest_level(rectangle(1, 0.3), step=1e-12, ui=62.5e-12)
    assert worst == pytest.approx(0.3) and bound == pytest.approx(0.3)


def test_largest_level_refuses_a_short_window():
    with pytest.raises(ValueError):
        budget.largest_level(np.ones(1000), step=1e-12, ui=62.5e-12)


# CTLE file

def write_ctle(path, **override):
    freq = np.geomspace(10e6, 40e9, 50)
    gain = np.ones((8, 8, 50), dtype=complex) * (1 + 1j * freq / 10e9)
    arrays = {"freq": freq, "gain": gain}
    arrays.update(override)
    np.savez(path, **arrays)
    return path


def test_ctle_file_read_and_put_on_the_grid(tmp_path):
    freq, gain = budget.load_ctle(write_ctle(tmp_path / "ok.npz"))
    on_grid = budget.ctle_on_grid(freq, gain, freq)
    assert np.allclose(on_grid, gain, rtol=1e-9)
    bins = np.array([0.0, 1e6, 20e9, 70e9])
    values = budget.ctle_on_grid(freq, gain, bins)
    assert values[0, 0, 0] == pytest.approx(abs(gain[0, 0, 0]))
    assert abs(values[0, 0, 2]) == pytest.approx(abs(1 + 2j), rel=1e-3)
    assert values[0, 0, 3] == 0


@pytest.mark.parametrize("override", [
    {"gain": np.ones((8, 8, 50))},
    {"gain": np.ones((8, 7, 50), dtype=complex)},
    {"freq": np.geomspace(10e6, 40e9, 50)[::-1]},
    {"freq": np.geomspace(1e9, 40e9, 50)},
    {"gain": np.full((8, 8, 50), np.nan, dtype=complex)},
])
def test_garbled_ctle_file_fails(tmp_path, override):
    with pytest.raises(ValueError):
        budget.load_ctle(write_ctle(tmp_path / "bad.npz", **override))


def test_noise_from_the_ctle_file(tmp_path):
    freq = np.geomspace(10e6, 50e9, 40)
    density = np.full((8, 8, 40), 1e-9)
    density[3, 5] *= 3
    sigma = budget.load_noise(write_ctle(tmp_path / "noise.npz", noise_freq=freq, noise_density=density))
    assert sigma[0, 0] == pytest.approx(1e-9 * np.sqrt(40e9 - 10e6), rel=1e-3)
    assert sigma[3, 5] == pytest.approx(3 * sigma[0, 0])
    assert budget.load_noise(write_ctle(tmp_path / "plain.npz")) is None
    density[2, 2] = 0
    with pytest.raises(ValueError):
        budget.load_noise(write_ctle(tmp_path / "zero.npz", noise_freq=freq, noise_density=density))


def test_noise_that_stops_short_of_the_band_fails(tmp_path):
    freq = np.geomspace(10e6, 20e9, 40)
    short = write_ctle(tmp_path / "short.npz", noise_freq=freq, noise_density=np.full((8, 8, 40), 1e-9))
    with pytest.raises(ctle_ac.ResponseError):
        budget.load_noise(short)


def test_ctle_file_without_gain_fails(tmp_path):
    np.savez(tmp_path / "nogain.npz", freq=np.geomspace(10e6, 40e9, 50))
    with pytest.raises(ValueError):
        budget.load_ctle(tmp_path / "nogain.npz")


def test_standin_boost_grows_with_each_code():
    freq = np.array([1e6, 8e9])
    gain = budget.standin_ctle(freq)
    boost = 20 * np.log10(np.abs(gain[..., 1]) / np.abs(gain[..., 0]))
    assert boost[0, 0] < boost[7, 0] < boost[7, 7]
    assert boost[0, 0] < boost[0, 7] < boost[7, 7]
    assert 6 < boost[7, 7] - boost[0, 0] < 16


# sign-sign LMS

LSB = np.array([5.0, 2.5, 1.5])


def cursor_row(h0, h1, h2, h3):
    row = np.zeros(budget.PRE_CURSORS + budget.POST_CURSORS + 1)
    row[budget.PRE_CURSORS:budget.PRE_CURSORS + 4] = [h0, h1, h2, h3]
    return row


@pytest.mark.parametrize("sign", [1, -1])
def test_lms_finds_the_sign_and_size_of_each_tap(sign):
    data = transmitter.bit_levels(transmitter.prbs7(8000))
    raw = budget.raw_stream(np.stack([cursor_row(200, sign * 50, -sign * 20, sign * 9)]), data)
    loop, _, _ = sslms.adapt(raw, LSB, 5.0, majority=8)
    taps = loop.mean_taps[0]
    assert taps[0] == pytest.approx(sign * 10, abs=1.5)
    assert taps[1] == pytest.approx(-sign * 8, abs=1.5)
    assert taps[2] == pytest.approx(sign * 6, abs=1.5)
    assert loop.mean_dlev[0] == pytest.approx(40, abs=1.5)


def test_update_on_a_minus_one_sample_leaves_dlev_and_taps_alone():
    loop = sslms.SignSignLms(1, LSB, 5.0, majority=1, taps=[[4, 2, 1]], dlev=10)
    loop.history[:] = [[1, -1, 1]]
    summer, decision = loop.step(np.array([-80.0 + loop.feedback_mv()[0]]))
    assert decision[0] == -1
    assert loop.dlev[0] == 10 and loop.taps[0].tolist() == [4, 2, 1]
    assert loop.count[0] == 0


def test_update_on_a_plus_one_sample_moves_dlev_by_the_error_sign():
    for raw, expected in ((120.0, 11), (20.0, 9)):
        loop = sslms.SignSignLms(1, LSB, 5.0, majority=1, dlev=10)
        loop.history[:] = [[1, -1, 1]]
        loop.step(np.array([raw]))
        assert loop.dlev[0] == expected
        step = 1 if expected == 11 else -1
        assert loop.taps[0].tolist() == [step, -step, step]


def test_negative_threshold_filters_on_minus_one():
    loop = sslms.SignSignLms(1, LSB, 5.0, majority=1, dlev=-10)
    loop.step(np.array([30.0]))
    assert loop.dlev[0] == -10
    loop.step(np.array([-80.0]))
    assert loop.dlev[0] == -11


def test_majority_waits_for_n_products():
    loop = sslms.SignSignLms(1, LSB, 5.0, majority=3, dlev=10)
    for _ in range(2):
        loop.step(np.array([120.0]))
    assert loop.dlev[0] == 10
    loop.step(np.array([120.0]))
    assert loop.dlev[0] == 11


def test_lms_refuses_bad_settings():
    with pytest.raises(ValueError):
        sslms.SignSignLms(1, [5.0, 2.5], 5.0)
    with pytest.raises(ValueError):
        sslms.SignSignLms(1, LSB, 0.0)
    with pytest.raises(ValueError):
        sslms.adapt(np.zeros((1, 10)), LSB, 5.0, majority=8)


def test_inner_eye_uses_the_sent_data_and_the_zero_threshold():
    summer = np.array([[3.0, 1.0, -2.0, -5.0]])
    assert sslms.inner_eye(summer, np.array([1, 1, -1, -1]), 0)[0] == pytest.approx(2.0)
    assert sslms.inner_eye(-summer[:, ::-1], np.array([1, 1, -1, -1]), 0)[0] == pytest.approx(2.0)
    assert sslms.inner_eye(summer, np.array([1, -1, 1, -1]), 0)[0] == pytest.approx(-4.0)
    assert sslms.inner_eye(np.array([[893.0, 342.0]]), np.array([1, -1]), 0)[0] < 0
    with pytest.raises(ValueError):
        sslms.inner_eye(summer, np.array([1, 1, 1, 1]), 0)


def test_prbs7_check_counts_a_flipped_bit():
    decisions = transmitter.bit_levels(transmitter.prbs7(300))[None, :].copy()
    assert sslms.prbs7_errors(decisions)[0] == 0
    decisions[0, 100] *= -1
    assert sslms.prbs7_errors(decisions)[0] == 3


def test_raw_stream_places_each_cursor():
    data = np.array([1.0, -1, -1, 1, 1, -1, 1, 1, 1, -1])
    row = cursor_row(100, 10, 0, 0)
    row[budget.PRE_CURSORS - 1] = 3
    raw = budget.raw_stream(row[None, :], data)[0]
    for k in range(1, len(data) - 1):
        assert raw[k] == pytest.approx(100 * data[k] + 10 * data[k - 1] + 3 * data[k + 1])


def test_codes_file_from_make_budget():
    path = ROOT / "build" / "budget" / "codes_tt.json"
    assert path.exists(), "run make budget first"
    codes = json.loads(path.read_text())
    assert 0 <= codes["ctle1"] <= 7 and 0 <= codes["ctle2"] <= 7
    assert codes["start_spread_lsb"] <= 2
    assert -16 <= codes["sample_ps"] <= 16
    lsb = codes["lsb_mv"]
    for tap in ("tap1", "tap2", "tap3"):
        assert codes[f"h{tap[-1]}_mv"] == pytest.approx(codes[tap] * lsb[tap], abs=0.01)
        assert codes[f"h{tap[-1]}"] == pytest.approx(codes[f"h{tap[-1]}_mv"] / codes["h0_mv"], abs=1e-3)
    assert codes["dlev_mv"] == pytest.approx(codes["dlev"] * lsb["dlev"], abs=0.01)
    # dLev adapts to the main cursor within a few LSB, under 90% of its range
    assert abs(codes["dlev_mv"] - codes["h0_mv"]) < 4 * lsb["dlev"]
    assert codes["dlev_of_full_scale"] < 0.9 and not codes["dlev_saturated"]
    assert codes["residual"] == pytest.approx(codes["residual_mv"] / codes["h0_mv"], abs=1e-3)
    assert codes["residual_ok"] and codes["residual"] <= budget.RESIDUAL_LIMIT
    # the chosen pair keeps the summer input inside its linear range
    assert codes["largest_level_mv"] <= codes["summer_linear_mv"]
    assert codes["h0_mv"] < codes["largest_level_mv"] <= codes["level_bound_mv"]
    assert 0 < codes["inner_eye_mv"] < 2 * codes["h0_mv"]
    assert 0 < codes["noise_mv_rms"] < 0.05 * codes["h0_mv"]
    assert codes["rules_met"] and codes["pairs_meeting_rules"] >= 1 and codes["rules_broken"] == []


def test_transmitter_holds_its_idle_level_until_the_first_bit():
    times, values = transmitter.pwl_points(transmitter.bit_levels([0, 1]), 200e-12, idle=0.5)
    assert values[0] == pytest.approx(0.5 * transmitter.SWING)
    assert times[1] == pytest.approx(200e-12 - transmitter.EDGE / 2)
    assert values[1] == pytest.approx(0.5 * transmitter.SWING)
    assert values[2] == pytest.approx(-transmitter.SWING)
    text = transmitter.netlist(transmitter.bit_levels([1]), 200e-12, idle=-0.5, delay=6e-6)
    assert "td=6e-06" in text
    assert "0 -0.2" in text and "0 0.2" in text
