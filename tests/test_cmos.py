import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "bench"))
from cmos import measure  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
from cmos.bench import prbs7  # noqa: E402


def square(period, duty, cycles, step=1e-12, delay=0.0):
    time = np.arange(0, period * cycles, step)
    value = np.where(((time - delay) % period) < duty * period, 1.2, 0.0)
    return time, value


def test_crossings_interpolate_both_directions():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 1.0, 0.0])
    assert measure.crossings(time, value, 0.25, True) == pytest.approx([0.25])
    assert measure.crossings(time, value, 0.25, False) == pytest.approx([2.75])


def test_crossings_reject_garbled_input():
    with pytest.raises(measure.MeasureError):
        measure.crossings([0.0, 1.0], [0.0, np.nan], 0.5, True)
    with pytest.raises(measure.MeasureError):
        measure.crossings([], [], 0.5, True)


def test_duty_cycle_known_answer():
    time, value = square(500e-12, 0.4, 6)
    assert measure.duty_cycle(time, value, 0.6, 0.0) == pytest.approx(0.4, abs=0.01)
    time, value = square(500e-12, 0.6, 6)
    assert measure.duty_cycle(time, value, 0.6, 0.0) == pytest.approx(0.6, abs=0.01)


def test_duty_cycle_needs_periods():
    time, value = square(500e-12, 0.5, 1)
    with pytest.raises(measure.MeasureError):
        measure.duty_cycle(time, value, 0.6, 0.0)


def test_launch_delays_pick_min_and_max_in_either_order():
    edges = np.array([0.0, 4e-9])
    outputs = [np.array([120e-12, 4e-9 + 90e-12]), np.array([4e-9 + 150e-12])]
    assert measure.launch_delays(edges, outputs, 1e-9) == pytest.approx((90e-12, 150e-12))
    outputs = [np.array([4e-9 + 150e-12]), np.array([90e-12, 4e-9 + 120e-12])]
    assert measure.launch_delays(edges, outputs, 1e-9) == pytest.approx((90e-12, 150e-12))


def test_launch_delays_fail_without_output_edges():
    with pytest.raises(measure.MeasureError):
        measure.launch_delays(np.array([0.0]), [np.array([5e-9])], 1e-9)


def test_edge_phase_tells_rising_from_falling():
    rise = np.array([0.0, 4e-9, 8e-9])
    fall = np.array([2e-9, 6e-9])
    kind, delay = measure.edge_phase(rise, fall, np.array([4e-9 + 10e-12, 8e-9 - 30e-12]))
    assert kind == "rise"
    assert delay == pytest.approx([10e-12, -30e-12])
    kind, delay = measure.edge_phase(rise, fall, np.array([6e-9 + 30e-12]))
    assert kind == "fall"
    assert delay == pytest.approx([30e-12])
    with pytest.raises(measure.MeasureError):
        measure.edge_phase(rise, fall, np.array([4.1e-9, 6.1e-9]))
    with pytest.raises(measure.MeasureError):
        measure.edge_phase(rise, np.array([]), np.array([4.1e-9]))


def test_logic_at_rejects_midlevel():
    time = np.array([0.0, 1.0])
    value = np.array([0.0, 1.2])
    assert list(measure.logic_at(time, value, np.array([0.1, 0.9]), 1.2)) == [0, 1]
    with pytest.raises(measure.MeasureError):
        measure.logic_at(time, value, np.array([0.5]), 1.2)


def test_stream_offsets_find_the_one_alignment():
    sent = prbs7(127)
    assert measure.stream_offsets(sent[40:72], sent) == [40]
    with pytest.raises(measure.MeasureError):
        measure.stream_offsets([], sent)


def test_stream_offsets_catch_a_word_in_reverse_bit_order():
    sent = prbs7(127)
    word = sent[16:24]
    assert not np.array_equal(word, word[::-1])
    received = np.concatenate([sent[8:16], word[::-1], sent[24:32]])
    assert measure.stream_offsets(received, sent) == []


def test_slot_offsets_known_lag():
    stream = np.random.RandomState(3).randint(0, 2, 400)
    index = 32 * np.arange(2, 12) + 5
    samples = stream[index - 37]
    assert measure.slot_offsets(samples, stream, index, range(96)) == [37]
    with pytest.raises(measure.MeasureError):
        measure.slot_offsets([], stream, [], range(96))


def test_prbs7_period_and_balance():
    bits = prbs7(254)
    assert np.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64


def test_capture_margins_known_answer():
    edges = np.array([250e-12, 750e-12, 1250e-12])
    changes = np.array([30e-12, 530e-12, 1020e-12, 1540e-12])
    setup, hold = measure.capture_margins(edges, changes)
    assert setup == pytest.approx(220e-12)
    assert hold == pytest.approx(270e-12)


def test_capture_margins_take_the_worst_in_either_order():
    changes = np.array([0.0, 500e-12, 1000e-12])
    early = measure.capture_margins(np.array([200e-12, 900e-12]), changes)
    late = measure.capture_margins(np.array([900e-12, 200e-12]), changes)
    assert early == pytest.approx(late)
    assert early == pytest.approx((200e-12, 100e-12))


def test_capture_margins_tell_setup_from_hold():
    setup, hold = measure.capture_margins(np.array([460e-12]), np.array([0.0, 500e-12]))
    assert setup == pytest.approx(460e-12)
    assert hold == pytest.approx(40e-12)


def test_capture_margins_fail_without_changes_around_an_edge():
    with pytest.raises(measure.MeasureError):
        measure.capture_margins(np.array([1e-9]), np.array([]))
    with pytest.raises(measure.MeasureError):
        measure.capture_margins(np.array([1e-9]), np.array([2e-9, 3e-9]))


def test_terminal_stress_finds_the_worst_pair():
    voltages = {"g": np.array([1.0, 1.4]), "d": np.array([1.2, 0.1]), "s": np.array([0.2, 0.2])}
    devices = {"a": ["d", "g", "s", "0"], "b": ["s", "s", "0", "0"]}
    volts, where = measure.terminal_stress(devices, voltages)
    assert volts == pytest.approx(1.4)
    assert where == "a"
    volts, where = measure.terminal_stress(dict(reversed(list(devices.items()))), voltages)
    assert (volts, where) == (pytest.approx(1.4), "a")


def test_terminal_stress_counts_gate_to_drain():
    voltages = {"g": np.array([1.3]), "d": np.array([-0.1]), "s": np.array([0.6])}
    volts, _ = measure.terminal_stress({"m": ["d", "g", "s", "s"]}, voltages)
    assert volts == pytest.approx(1.4)


def test_terminal_stress_rejects_missing_or_garbled_nodes():
    with pytest.raises(measure.MeasureError):
        measure.terminal_stress({"m": ["d", "g", "0", "0"]}, {"d": np.array([1.0])})
    with pytest.raises(measure.MeasureError):
        measure.terminal_stress({"m": ["d", "0"]}, {"d": np.array([np.nan])})
    with pytest.raises(measure.MeasureError):
        measure.terminal_stress({}, {})


def test_lv_devices_flatten_the_converter():
    from cmos.bench import lv_devices
    devices = lv_devices("xcvd dp dn din vbn vccc vddc 0 cml2cmos\n")
    assert devices["xcvd.xm4"] == ["xcvd.b", "xcvd.sp", "xcvd.tail", "0"]
    assert devices["xcvd.xm13"] == ["din", "xcvd.d", "vddc", "vddc"]
    assert not any(name.startswith("xcvd.xq") for name in devices)


def test_stress_deck_drops_only_the_subsampler():
    from cmos.bench import without_subsampler
    deck = ("xcvk qdp qdn clk2g vbn vccc vddc 0 cml2cmos\n"
            "xdes din clk2g clk250 q0 q1 q2 q3 q4 q5 q6 q7 vdd 0 cmos_deser18\n"
            "xdiv clk2g clk250 clk125 vdd 0 cmos_clkdiv\n"
            "xsub ep en ck0p ck0n ck2p ck2n clk250 rx_err vbn vcc vdd 0 err_subsampler\n"
            "xcopy0 0 clk2g vdd 0 cmos_deser18_input\n")
    kept = without_subsampler(deck).split()
    assert "cml2cmos" in kept and "cmos_deser18_input" in kept
    assert "cmos_deser18" in kept and "cmos_clkdiv" in kept
    assert "err_subsampler" not in kept


def test_terminal_check_takes_in_every_deserialiser_device():
    from cmos.bench import CHECKED, lv_devices, terminal_nodes
    deck = ("xdes din clk2g clk250 q0 q1 q2 q3 q4 q5 q6 q7 vdd 0 cmos_deser18\n"
            "xdiv clk2g clk250 clk125 vdd 0 cmos_clkdiv\n")
    checked = lv_devices(deck, CHECKED, kinds=True)
    assert len(checked) == len(devices("cmos_deser18"))
    assert checked["xdes.xpk"] == (["xdes.pb", "xdes.p", "vdd", "vdd"], "pmos")
    assert "xdes.p" in terminal_nodes(checked) and "0" not in terminal_nodes(checked)
    assert not any(name.startswith("xdiv.") for name in checked)


def test_junction_forward_known_answer():
    voltages = {"d": np.array([0.5, -0.2]), "s": np.array([0.0, 0.0]), "g": np.array([1.2, 1.2]),
                "vdd": np.array([1.2, 1.2]), "x": np.array([1.2, 1.45])}
    devices = {"n": (["d", "g", "0", "0"], "nmos"), "p": (["x", "g", "vdd", "vdd"], "pmos")}
    volts, where = measure.junction_forward(devices, voltages)
    assert (volts, where) == (pytest.approx(-0.25), "p")
    volts, where = measure.junction_forward({"n": devices["n"]}, voltages)
    assert (volts, where) == (pytest.approx(-0.2), "n")


def test_junction_forward_rejects_missing_nodes():
    with pytest.raises(measure.MeasureError):
        measure.junction_forward({"n": (["d", "g", "0", "0"], "nmos")}, {"d": np.array([0.0])})
    with pytest.raises(measure.MeasureError):
        measure.junction_forward({}, {})


def test_converter_evaluation_rejects_a_garbled_table():
    from cmos import converter
    with pytest.raises(measure.MeasureError):
        converter.evaluate(np.zeros((10, 3)), 1.2)
    table = converter_table()
    table[-5, 2 * converter.COLUMNS.index("xcvd.sp") + 1] = np.nan
    with pytest.raises(measure.MeasureError):
        converter.evaluate(table, 1.2)
    with pytest.raises(measure.MeasureError):
        converter.evaluate(converter_table()[:100], 1.2)


def converter_table(low_headroom="xcvl", high_gate="xcvd", start=0.0):
    from cmos import converter
    step = 1e-12
    time = np.arange(0, 7e-9, step)
    period = 500e-12
    waves = {
        "clock_in": np.where((time % period) < period / 2, 0.3, -0.3),
        "clk2g": np.where(((time - 280e-12) % period) < 0.45 * period, 1.2, 0.0),
        "clk2g_lane": np.where(((time - 300e-12) % period) < 0.55 * period, 1.2, 0.0),
        "data_in": np.where((time // period) % 2 == 0, -0.3, 0.3),
        "din": np.where(((time - 230e-12) // period) % 2 == 0, 0.0, 1.2),
        "ivcck": np.full_like(time, -42e-6), "ivddk": np.full_like(time, -1.5e-3),
        "ivccd": np.full_like(time, -40e-6), "ivddd": np.full_like(time, -0.8e-3),
    }
    for name in converter.CONVERTERS:
        waves[f"{name}.sp"] = np.full_like(time, 1.1 if name == high_gate else 1.0)
        waves[f"{name}.sn"] = np.full_like(time, 0.8 if name == "xcvk" else 0.9)
        waves[f"{name}.tail"] = np.full_like(time, 0.3)
        waves[f"{name}.a"] = np.full_like(time, 0.45 if name == low_headroom else 0.6)
        waves[f"{name}.b"] = np.full_like(time, 0.7)
    return np.column_stack([x for column in converter.COLUMNS for x in (time + start, waves[column])])


@pytest.mark.parametrize("low_headroom, high_gate", [("xcvl", "xcvd"), ("xcvk", "xcvk")])
def test_converter_evaluation_known_answer(low_headroom, high_gate):
    from cmos import converter
    result = converter.evaluate(converter_table(low_headroom, high_gate, 200e-9), 1.2, 200e-9)
    assert result["duty"] == pytest.approx(0.45, abs=0.01)
    assert result["lane_duty"] == pytest.approx(0.55, abs=0.01)
    assert result["clock_delay"] == pytest.approx(280e-12, abs=2e-12)
    assert result["data_delay"] == pytest.approx(230e-12, abs=2e-12)
    assert result["capture"] == pytest.approx((275e-12, 225e-12), abs=2e-12)
    assert result["gate"] == pytest.approx((0.8, 1.1))
    assert result["lane_gate"] == pytest.approx((0.9, 1.1 if high_gate == "xcvl" else 1.0))
    assert result["pair_vds"] == pytest.approx(0.15)
    assert result["current_clock"] == pytest.approx((42e-6, 1.5e-3))
    assert result["current_data"] == pytest.approx((40e-6, 0.8e-3))


def follower_table(dip_on):
    step = 1e-12
    time = np.arange(0, 7e-9, step)
    columns = []
    for name in ("xcvk.xq1", "xcvk.xq2"):
        dip = (time % 500e-12) < 10e-12
        current = np.where(dip, 100e-6 if name == dip_on else 250e-6, 300e-6)
        vbe = np.where(dip, 0.70 if name == dip_on else 0.78, 0.83)
        columns += [current, vbe]
    return np.column_stack([x for column in columns for x in (time, column)])


@pytest.mark.parametrize("dip_on", ["xcvk.xq1", "xcvk.xq2"])
def test_follower_figures_known_answer(dip_on):
    from cmos import converter
    result = converter.follower_figures(follower_table(dip_on), ["xcvk.xq1", "xcvk.xq2"])
    other = ({"xcvk.xq1", "xcvk.xq2"} - {dip_on}).pop()
    lowest, mean, vbe = result[dip_on]
    assert lowest == pytest.approx(100e-6)
    assert 290e-6 < mean < 300e-6
    assert vbe == pytest.approx(0.70)
    assert result[other][0] == pytest.approx(250e-6)
    assert result[other][2] == pytest.approx(0.78)


def test_follower_figures_reject_a_garbled_table():
    from cmos import converter
    table = follower_table("xcvk.xq1")
    with pytest.raises(measure.MeasureError):
        converter.follower_figures(table, ["xcvk.xq1"])
    table[-5, 3] = np.nan
    with pytest.raises(measure.MeasureError):
        converter.follower_figures(table, ["xcvk.xq1", "xcvk.xq2"])
    with pytest.raises(measure.MeasureError):
        converter.follower_figures(table[table[:, 0] < 2e-9], ["xcvk.xq1", "xcvk.xq2"])


def test_latch_windows_take_the_earlier_opening_and_the_later_closing():
    opens, closes = measure.latch_windows([1.00e-9, 5.00e-9], [1.30e-9, 5.30e-9], [1.05e-9, 4.98e-9],
                                          [1.36e-9, 5.28e-9], 0.5e-9)
    assert opens == pytest.approx([1.00e-9, 4.98e-9])
    assert closes == pytest.approx([1.36e-9, 5.30e-9])


def test_latch_windows_fail_without_pairs():
    with pytest.raises(measure.MeasureError):
        measure.latch_windows([1e-9], [1.3e-9], [2e-9], [2.3e-9], 0.0)
    with pytest.raises(measure.MeasureError):
        measure.latch_windows([], [], [], [], 0.0)


def test_window_margins_known_answer():
    shift = 0.5e-9 * np.arange(20)
    after, ahead = measure.window_margins(shift, [2.1e-9, 6.05e-9], [2.4e-9, 6.3e-9])
    assert after == pytest.approx(50e-12)
    assert ahead == pytest.approx(100e-12)
    after, ahead = measure.window_margins(shift, [6.05e-9, 2.1e-9], [6.3e-9, 2.4e-9])
    assert (after, ahead) == (pytest.approx(50e-12), pytest.approx(100e-12))


def test_window_margins_reject_bad_windows():
    shift = 0.5e-9 * np.arange(4)
    with pytest.raises(measure.MeasureError):
        measure.window_margins(shift, [1.2e-9], [1.1e-9])
    with pytest.raises(measure.MeasureError):
        measure.window_margins(shift, [1.7e-9], [1.8e-9])
    with pytest.raises(measure.MeasureError):
        measure.window_margins(shift, [], [])


CIRCUITS = pathlib.Path(__file__).resolve().parent.parent / "circuits"


def devices(cell):
    """MOSFET lines of a cell by name: (nodes, model and sizes) with the comment dropped."""
    found = {}
    for line in (CIRCUITS / f"{cell}.sp").read_text().splitlines():
        words = line.split("$")[0].split()
        if len(words) > 5 and words[5].startswith("sg13_lv_"):
            found[words[0]] = " ".join(words[1:])
    return found


def test_input_copy_is_exactly_the_input_stage():
    whole, copy = devices("cmos_deser18"), devices("cmos_deser18_input")
    first = {name: line for name, line in whole.items() if line.split()[1] in ("din", "clk2g")}
    assert first and copy == first


def test_deserialiser_is_a_third_of_the_static_cell():
    assert 0 < len(devices("cmos_deser18")) <= 210


def test_generated_cells_say_so_and_hand_written_ones_do_not():
    for cell in ("cmos_clkdiv", "err_subsampler"):
        assert "generated by tools/gen_cmos_cells.py" in (CIRCUITS / f"{cell}.sp").read_text().splitlines()[1]
    for cell in ("cmos_deser18", "cmos_deser18_input"):
        assert "generated" not in (CIRCUITS / f"{cell}.sp").read_text()


def test_followers_found_in_a_converter_file(tmp_path):
    from cmos import converter
    cell = tmp_path / "old.sp"
    cell.write_text(".subckt cml2cmos inp inn out vbn vcc vdd vss\n"
                    "xq1 vcc inp ep vss npn13G2 Nx=1  $ one stripe\n"
                    "xq2 vcc inn en vss npn13G2 Nx=1\n"
                    "xr1 ep sp vss rppd w=1u l=6u b=0\n.ends cml2cmos\n")
    assert converter.followers(cell) == [("xq1", "vcc", "inp", "ep"), ("xq2", "vcc", "inn", "en")]
    vectors = converter.follower_vectors(cell)
    assert ("xcvl.xq2", "@q.xcvl.xq2.qnpn13g2[ic]", "k2dn", "xcvl.en") in vectors
    assert converter.followers(ROOT / "circuits" / "cml2cmos.sp") == []


def test_balanced_source_starts_between_the_levels():
    from cmos import converter
    text = converter.balanced_pwl([1e-9, 1.5e-9, 2e-9], [0, 1, 1], 0.0, -0.3)
    values = [float(x) for x in text[4:-1].split()]
    times, levels = values[0::2], values[1::2]
    assert levels[:2] == [-0.15, -0.15]
    assert levels[2] == -0.3 and levels[-1] == 0.0
    assert times == sorted(times) and len(times) == 5


def test_stress_covers_every_converter_device_only():
    from cmos import converter
    deck = ("xcvk qdp qdn clk2g vbn vcck vddk 0 cml2cmos\n"
            "xdes0 0 clk2g_lane clk250 q00 q01 q02 q03 q04 q05 q06 q07 vdd 0 cmos_deser18\n")
    devices = converter.converter_devices(deck)
    assert devices and all(name.startswith("xcvk.") for name in devices)
    assert devices["xcvk.xm15"] == ["xcvk.bs", "xcvk.g", "xcvk.t", "xcvk.t"]
    assert devices["xcvk.xm1"] == ["xcvk.sp", "xcvk.bs", "0", "0"]
    assert devices["xcvk.xm13"] == ["clk2g", "xcvk.d", "vddk", "vddk"]


def test_ramped_deck_runs_longer_and_is_measured_later(tmp_path, monkeypatch):
    from cmos import bench
    settings = {"temp": 27, "vdd": 1.2, "vcc": 2.5, "run_dir": tmp_path}
    monkeypatch.setattr(bench.kit, "prepare", lambda folder, corner: "header.spice")
    _, plain = bench.build(settings, 5)
    deck, ramped = bench.build(settings, 5, power_up=True)
    words = bench.POWER_UP_WORDS * 8 * bench.BIT
    assert ramped["stop"] == pytest.approx(plain["stop"] + words)
    assert ramped["settle"] == pytest.approx(plain["settle"] + words)
    assert plain["start"] == 0.0 and ramped["start"] == pytest.approx(bench.FIRST_EDGE + words)
    assert " uic" in deck


def test_terminals_read_from_the_start_on(tmp_path):
    from cmos import bench
    path = tmp_path / "terminals.txt"
    path.write_text("0 0.1 0 1.0\n1e-9 0.2 1e-9 1.1\n2e-9 0.3 2e-9 1.2\n")
    time, voltages = bench.read_terminals(path, ["a", "b"], 1e-9)
    assert list(time) == [1e-9, 2e-9] and list(voltages["b"]) == [1.1, 1.2]
    with pytest.raises(measure.MeasureError):
        bench.read_terminals(path, ["a"])
    with pytest.raises(measure.MeasureError):
        bench.read_terminals(path, ["a", "b"], 5e-9)
