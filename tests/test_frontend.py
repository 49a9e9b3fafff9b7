import pathlib
import re
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
for folder in ("bench", "budget", "channel"):
    if str(ROOT / folder) not in sys.path:
        sys.path.insert(0, str(ROOT / folder))

import ctle_ac  # noqa: E402
import summer_range  # noqa: E402
import transmitter  # noqa: E402

INPUT_DECK = ROOT / "bench" / "input.sp"


# return loss measurement of bench/input.sp on loads with a known answer

def input_port_and_measure():
    """The port and .control lines of the input bench, without its circuit."""
    lines = INPUT_DECK.read_text().splitlines()
    port = [line for line in lines if re.match(r"(vtp|vtn|rtp|rtn) ", line)]
    start = lines.index(".control")
    stop = lines.index(".endc")
    assert len(port) == 4
    return port, lines[start:stop + 1]


def return_loss(tmp_path, load):
    port, control = input_port_and_measure()
    deck = ["return loss on a known load", "vct vct 0 2", *port, *load, *control, ".end"]
    (tmp_path / "rl.sp").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", "rl.sp"], cwd=tmp_path, capture_output=True, text=True)
    found = re.findall(r"^return_loss_db = (\S+)$", result.stdout, re.M)
    assert result.returncode == 0 and len(found) == 1, result.stdout + result.stderr
    return float(found[0])


def analytic(impedance):
    """Worst return loss over the band for a load impedance a side on a 50 ohm a side port."""
    gamma = (impedance - 50) / (impedance + 50)
    return float(np.min(-20 * np.log10(np.abs(gamma))))


BAND = np.logspace(8, np.log10(8e9), 400)


def test_matched_resistor_reads_high(tmp_path):
    assert return_loss(tmp_path, ["rp inp vct 50", "rn inn vct 50"]) > 60


def test_mismatched_resistor(tmp_path):
    value = return_loss(tmp_path, ["rp inp vct 75", "rn inn vct 75"])
    assert value == pytest.approx(-20 * np.log10(0.2), abs=0.01)


def test_capacitance_worst_at_top_of_band(tmp_path):
    load = ["rp inp vct 50", "rn inn vct 50", "cp inp 0 150f", "cn inn 0 150f"]
    expected = analytic(1 / (1 / 50 + 2j * np.pi * BAND * 150e-15))
    assert expected == pytest.approx(analytic(1 / (1 / 50 + 2j * np.pi * 8e9 * 150e-15)), abs=1e-9)
    assert return_loss(tmp_path, load) == pytest.approx(expected, abs=0.05)


def test_worst_at_bottom_of_band(tmp_path):
    # 70 ohm at DC falling to 40 ohm at high frequency: passes through a match near 1.6 GHz
    load = ["rp inp ap 40", "rap ap vct 30", "cap ap vct 1p",
            "rn inn an 40", "ran an vct 30", "can an vct 1p"]
    expected = analytic(40 + 30 / (1 + 2j * np.pi * BAND * 30e-12))
    assert expected == pytest.approx(-20 * np.log10(20 / 120), abs=0.05)
    assert return_loss(tmp_path, load) == pytest.approx(expected, abs=0.05)


def test_one_side_only_is_not_a_match(tmp_path):
    # the p side alone terminated: half the differential wave comes back
    value = return_loss(tmp_path, ["rp inp vct 50", "rn inn vct 1g"])
    assert value < 7


@pytest.mark.parametrize("load", [["rp inp vct 1g", "rn inn vct 1g"], ["rp inp vct 1m", "rn inn vct 1m"]])
def test_open_or_shorted_port_fails_the_row(tmp_path, load):
    assert return_loss(tmp_path, load) < 0.01


# CTLE response table

FREQ = np.logspace(7, np.log10(40e9), 217)


def single_zero(zero, pole=None, dc=0.5):
    s = 1j * FREQ
    response = dc * (1 + s / zero)
    if pole is not None:
        response = response / (1 + s / pole)
    return response


def test_boost_of_a_single_zero():
    boost = ctle_ac.boost_db(FREQ, single_zero(4e9))
    assert boost == pytest.approx(10 * np.log10(1 + 4), abs=0.02)
    assert ctle_ac.boost_db(FREQ, single_zero(2e9)) == pytest.approx(10 * np.log10(17), abs=0.02)


def test_boost_is_relative_to_dc_gain():
    assert ctle_ac.boost_db(FREQ, single_zero(4e9, dc=2.0)) == pytest.approx(
        ctle_ac.boost_db(FREQ, single_zero(4e9, dc=0.25)), abs=1e-9)


def test_boost_of_a_falling_response_is_negative():
    falling = 1 / (1 + 1j * FREQ / 4e9)
    assert ctle_ac.boost_db(FREQ, falling) == pytest.approx(-10 * np.log10(5), abs=0.02)


def test_boost_outside_the_sweep_raises():
    with pytest.raises(ctle_ac.ResponseError):
        ctle_ac.boost_db(FREQ, single_zero(4e9), at=50e9)


def test_bandwidth_of_a_single_pole():
    assert ctle_ac.bandwidth_hz(FREQ, 1 / (1 + 1j * FREQ / 10e9)) == pytest.approx(10e9, rel=0.02)
    assert ctle_ac.bandwidth_hz(FREQ, 1 / (1 + 1j * FREQ / 5e9)) == pytest.approx(5e9, rel=0.02)


def peaked(freq):
    # zero at 3 GHz, double pole at 12 GHz: peaks near 10 GHz, well over its DC gain
    return single_zero(3e9, dc=0.4)[: freq.size] / (1 + 1j * freq / 12e9) ** 2


def test_bandwidth_is_measured_from_the_peak():
    response = peaked(FREQ)
    magnitude = 20 * np.log10(np.abs(response))
    peak = int(np.argmax(magnitude))
    assert magnitude[peak] - magnitude[0] > 6
    dense = np.logspace(np.log10(FREQ[peak]), np.log10(40e9), 20000)
    dense_mag = 20 * np.log10(np.abs(0.4 * (1 + 1j * dense / 3e9) / (1 + 1j * dense / 12e9) ** 2))
    expected = dense[np.argmax(dense_mag < dense_mag.max() - 3)]
    found = ctle_ac.bandwidth_hz(FREQ, response)
    assert found == pytest.approx(expected, rel=0.02)
    # 3 dB under DC would lie far higher, beyond the sweep
    assert not np.any(magnitude[peak:] < magnitude[0] - 3)


def test_bandwidth_with_a_lower_peak_is_lower():
    higher = ctle_ac.bandwidth_hz(FREQ, single_zero(3e9) / (1 + 1j * FREQ / 16e9) ** 2)
    lower = ctle_ac.bandwidth_hz(FREQ, single_zero(1.5e9) / (1 + 1j * FREQ / 8e9) ** 2)
    assert lower == pytest.approx(higher / 2, rel=0.05)


@pytest.mark.parametrize("response", [single_zero(4e9), np.ones(FREQ.size)])
def test_bandwidth_without_a_drop_raises(response):
    with pytest.raises(ctle_ac.ResponseError, match="no 3 dB drop"):
        ctle_ac.bandwidth_hz(FREQ, response)


def test_bandwidth_refuses_a_garbled_response():
    response = 1 / (1 + 1j * FREQ / 10e9)
    response[5] = np.nan
    with pytest.raises(ctle_ac.ResponseError):
        ctle_ac.bandwidth_hz(FREQ, response)
    with pytest.raises(ctle_ac.ResponseError):
        ctle_ac.bandwidth_hz(FREQ[:10], 1 / (1 + 1j * FREQ / 10e9))


# noise at the summer input

def test_rms_of_a_white_density():
    freq = np.logspace(7, np.log10(20e9), 81)
    density = np.full((2, 3, freq.size), 2e-9)
    density[1] *= 2
    sigma = ctle_ac.rms_noise(freq, density, band=16e9)
    assert sigma.shape == (2, 3)
    assert sigma[0, 0] == pytest.approx(2e-9 * np.sqrt(16e9 - 1e7), rel=1e-3)
    assert sigma[1, 2] == pytest.approx(2 * sigma[0, 0], rel=1e-9)


def test_rms_needs_the_whole_band():
    freq = np.logspace(7, 10, 31)
    with pytest.raises(ctle_ac.ResponseError):
        ctle_ac.rms_noise(freq, np.ones(freq.size), band=16e9)


def test_noise_table_read_and_refused(tmp_path):
    path = tmp_path / "noise_00"
    path.write_text(" frequency density\n1e7 1e-9\n1e8 2e-9\n")
    freq, density = ctle_ac.read_noise(path)
    assert freq.tolist() == [1e7, 1e8] and density[1] == pytest.approx(2e-9)
    for text in (" frequency density\n1e7 nan\n1e8 1e-9\n", " frequency other\n1e7 1\n1e8 1\n",
                 " frequency density\n1e7 -1e-9\n1e8 1e-9\n", ""):
        path.write_text(text)
        with pytest.raises(ctle_ac.ResponseError):
            ctle_ac.read_noise(path)
    path.unlink()
    with pytest.raises(ctle_ac.ResponseError, match="missing"):
        ctle_ac.read_noise(path)


def test_deck_loads_ctle2_with_the_dfe_core():
    deck = ctle_ac.deck_text("header.spice", ["a.sp"])
    assert "xdfe c2p c2n mute_h" in deck and "dfe_core" in deck
    assert "vmute mute_h 0 0" in deck
    assert not any(line.startswith("cl") for line in deck.splitlines())
    assert "noise v(c2p,c2n) vtp" in deck


def write_table(path, freq, first, second):
    with open(path, "w") as handle:
        handle.write(" frequency g1re g1im gre gim\n")
        for f, a, b in zip(freq, first, second):
            handle.write(f"{f:.9e} {a.real:.9e} {a.imag:.9e} {b.real:.9e} {b.imag:.9e}\n")


def test_collect_orders_codes(tmp_path):
    freq = np.logspace(7, 10, 5)
    for i in range(2):
        for j in range(2):
            write_table(tmp_path / f"ac_{i}{j}", freq, np.full(5, 1 + i), np.full(5, 10 * i + j + 1j))
    found, gain, gain1 = ctle_ac.collect(tmp_path, codes=2)
    assert np.allclose(found, freq)
    assert gain.shape == (2, 2, 5)
    assert gain[1, 0, 0] == pytest.approx(10 + 1j)
    assert gain[0, 1, 0] == pytest.approx(1 + 1j)
    assert gain1[1, 1, 3] == pytest.approx(2)


def test_collect_missing_pair_fails(tmp_path):
    freq = np.logspace(7, 10, 5)
    for i, j in [(0, 0), (0, 1), (1, 0)]:
        write_table(tmp_path / f"ac_{i}{j}", freq, np.ones(5), np.ones(5))
    with pytest.raises(ctle_ac.ResponseError, match="missing"):
        ctle_ac.collect(tmp_path, codes=2)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "ac_00"
    path.write_text(" frequency g1re g1im gre gim\n1e7 1 0 nan 0\n1e8 1 0 1 0\n")
    with pytest.raises(ctle_ac.ResponseError):
        ctle_ac.read_table(path)
    path.write_text(" frequency gre gim\n1e7 1 0\n1e8 1 0\n")
    with pytest.raises(ctle_ac.ResponseError):
        ctle_ac.read_table(path)
    path.write_text("")
    with pytest.raises(ctle_ac.ResponseError):
        ctle_ac.read_table(path)
    path.unlink()
    with pytest.raises(ctle_ac.ResponseError, match="missing"):
        ctle_ac.read_table(path)


def test_npz_round_trip_and_shape_check(tmp_path):
    codes = ctle_ac.CODES
    freq = np.logspace(7, np.log10(40e9), 201)
    gain = np.arange(codes * codes * freq.size).reshape(codes, codes, freq.size) * (1 + 1j)
    target = tmp_path / "table.npz"
    ctle_ac.write_npz(target, freq, gain, gain, "tt")
    data = np.load(target)
    assert np.iscomplexobj(data["gain"])
    assert np.array_equal(data["gain"], gain)
    assert str(data["corner"]) == "tt"
    with pytest.raises(ctle_ac.ResponseError):
        ctle_ac.write_npz(target, freq, gain[:, :7], gain, "tt")
    with pytest.raises(ctle_ac.ResponseError):
        ctle_ac.write_npz(target, freq[::-1], gain, gain, "tt")


# summer linear range

def tanh_stage(level):
    vin = np.linspace(-0.8, 0.8, 801)
    return vin, 1.3 * level * np.tanh(vin / level)


def test_compression_level_of_a_tanh():
    # tanh(x)/x = 0.9 at x = 0.5838
    for level in (0.2, 0.4):
        vin, vout = tanh_stage(level)
        found, gain = summer_range.compression_level(vin, vout)
        assert gain == pytest.approx(1.3, rel=1e-3)
        assert found == pytest.approx(0.5838 * level, rel=0.01)


@pytest.mark.parametrize("flip", [False, True])
def test_compression_takes_the_worse_side(flip):
    vin = np.linspace(-0.8, 0.8, 801)
    vout = np.where(vin > 0, 0.2 * np.tanh(vin / 0.2), 0.4 * np.tanh(vin / 0.4))
    if flip:
        vout = -vout[::-1]
    found, _ = summer_range.compression_level(vin, vout)
    assert found == pytest.approx(0.5838 * 0.2, rel=0.01)


def test_compression_of_an_inverting_stage():
    vin, vout = tanh_stage(0.3)
    found, gain = summer_range.compression_level(vin, -vout)
    assert gain < 0 and found == pytest.approx(0.5838 * 0.3, rel=0.01)


def test_no_compression_in_the_sweep_raises():
    vin = np.linspace(-0.8, 0.8, 801)
    with pytest.raises(summer_range.RangeError, match="no 10% compression"):
        summer_range.compression_level(vin, 1.3 * vin)
    with pytest.raises(summer_range.RangeError):
        summer_range.compression_level(vin, np.zeros_like(vin))
    with pytest.raises(summer_range.RangeError):
        summer_range.compression_level(vin[::-1], 1.3 * vin)


def test_sweep_file_read_and_refused(tmp_path):
    path = tmp_path / "summer_dc"
    vin, vout = tanh_stage(0.3)
    rows = "\n".join(f"{a:.6e} {a:.6e} {b:.6e}" for a, b in zip(vin, vout))
    path.write_text(" v-sweep vin vout\n" + rows + "\n")
    found_in, found_out = summer_range.read_sweep(path)
    assert np.allclose(found_out, vout, rtol=1e-5)
    path.write_text(" v-sweep vin other\n" + rows + "\n")
    with pytest.raises(summer_range.RangeError):
        summer_range.read_sweep(path)
    path.write_text(" v-sweep vin vout\n" + rows.replace("e", "x", 1) + "\n")
    with pytest.raises(summer_range.RangeError):
        summer_range.read_sweep(path)
    path.unlink()
    with pytest.raises(summer_range.RangeError, match="missing"):
        summer_range.read_sweep(path)


# mute residual: the measurement of bench/mute.sp on known waveforms

MUTE_DECK = ROOT / "bench" / "mute.sp"


def mute_measure():
    """The .save line and .control block of the mute bench, without its circuit."""
    lines = MUTE_DECK.read_text().splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(".save"))
    return lines[start:lines.index(".endc") + 1]


def mute_run(tmp_path, summer, pads="pulse(-0.3 0.3 0 10p 10p 0.5n 1n)", tap=2.5 * 6 / 7):
    deck = ["mute measurement on known waveforms", "vvcc vcc 0 2.5", f"vvct vct 0 {tap!r}",
            f"vinp inp 0 {pads}", "vinn inn 0 0", f"vc2p c2p 0 {summer}", "vc2n c2n 0 2.2",
            *mute_measure(), ".end"]
    (tmp_path / "mute.sp").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", "mute.sp"], cwd=tmp_path, capture_output=True, text=True)
    return result.stdout + result.stderr


def figure(log, name):
    found = re.findall(rf"^{name} = (\S+)$", log, re.M)
    assert len(found) == 1, log
    return float(found[0])


@pytest.mark.parametrize("idle", [4e-3, -8e-3])
@pytest.mark.parametrize("first, second", [(0.5e-3, -0.2e-3), (-0.2e-3, 0.5e-3), (5e-3, -2e-3)])
def test_mute_residual_is_the_largest_excursion_from_the_idle_value(tmp_path, idle, first, second):
    level = 2.2 + idle
    summer = (f"pwl(0 {level!r} 2n {level!r} 2.1n {level + first!r} 3n {level + first!r} "
              f"3.1n {level + second!r} 4n {level + second!r} 4.1n {level!r})")
    log = mute_run(tmp_path, summer)
    assert "Error" not in log, log
    assert figure(log, "mute_residual_mv") == pytest.approx(1e3 * max(abs(first), abs(second)), rel=1e-3)
    assert figure(log, "pad_swing_mv") == pytest.approx(300, rel=1e-3)
    assert figure(log, "summer_cm_mute_v") == pytest.approx(2.2 + idle / 2, abs=1e-9)


def test_mute_residual_ignores_the_time_before_the_data_arrives(tmp_path):
    log = mute_run(tmp_path, "pwl(0 2.2 0.3n 2.2 0.4n 2.21 0.5n 2.2 2n 2.2 2.1n 2.2001)")
    assert figure(log, "mute_residual_mv") == pytest.approx(0.1, rel=1e-3)


def test_mute_bench_refuses_a_dead_line(tmp_path):
    log = mute_run(tmp_path, "2.2", pads="0")
    assert re.search(r"^Error: no data reached the pads", log, re.M), log


def test_mute_bench_refuses_a_transient_operating_point(tmp_path):
    # the transient operating point leaves the centre tap near zero with the channel's T lines
    log = mute_run(tmp_path, "2.2", tap=0.044)
    assert re.search(r"^Error: centre tap", log, re.M), log


def test_mute_deck_drives_prbs7_into_both_muted_ctles():
    deck = MUTE_DECK.read_text()
    expected = transmitter.netlist(transmitter.bit_levels(transmitter.prbs7(127)), 0.3e-9)
    assert "\n".join(expected.splitlines()[1:]) in deck
    assert "vmute mute 0 {vcc}" in deck and "vmuteh mute_h 0 0" in deck
    assert "x1 inp inn c1p c1n s10 s11 s12 vbn vbnh mute vcc 0 ctle1" in deck
    assert "x2 c1p c1n c2p c2n s20 s21 s22 vbn vbnh mute vcc 0 ctle2" in deck
    assert "xdfe c2p c2n mute_h " in deck
    assert "xchannel txp txn inp inn 0 channel" in deck
    # codes 2 and 3
    assert all(f"{name} 0 {{vcc}}" in deck for name in ("vs11 s11", "vs20 s20", "vs21 s21"))
    assert all(f"{name} 0 0" in deck for name in ("vs10 s10", "vs12 s12", "vs22 s22"))


def test_every_bench_gives_the_ctles_their_mute_port():
    benches = [*ROOT.glob("bench/*.py"), *ROOT.glob("bench/*.sp"), *ROOT.glob("bench/dfe/*.py")]
    lines = [line for path in benches for line in path.read_text().splitlines()
             if re.search(r"\bctle[12]\"?,?\)?$", line.strip()) and "vbn vbnh" in line]
    assert len(lines) >= 10
    for line in lines:
        assert re.search(r"vbn vbnh (0|mute|mute_h) vcc (0|vss)", line), line


# seed of the CTLE AC deck

@pytest.mark.parametrize("check, seeded", [("ok", True), ("stepping", False), ("fails", False)])
def test_ctle_ac_keeps_the_seed_only_where_newton_takes_it(tmp_path, monkeypatch, check, seeded):
    def fake_run(deck, run_dir):
        name = pathlib.Path(deck).name
        if name == "ctle_seed_check.sp":
            if check == "fails":
                raise RuntimeError("ngspice failed")
            return ("Note: Starting true gmin stepping" if check == "stepping" else "op done"), 1.0
        return "", 2.0

    monkeypatch.setattr(ctle_ac.kit, "run_ngspice", fake_run)
    monkeypatch.setattr(ctle_ac.rawfile, "read", lambda path: {"v(a)": np.array([1.5])})
    cpu = ctle_ac.run(tmp_path, "header.spice", ["a.sp"])
    deck = (tmp_path / "ctle_ac.sp").read_text()
    assert ("nodeset.spice" in deck) == seeded
    assert cpu == pytest.approx(4.0 if check == "fails" else 5.0)


# lv tails under mute

def subckt_devices(name):
    text = (ROOT / "circuits" / f"{name}.sp").read_text()
    return {line.split()[0]: line.split("$")[0].split() for line in text.splitlines() if line.startswith("x")}


def test_ctle1_tail_node_has_a_mute_switch_to_vss():
    devices = subckt_devices("ctle1")
    switches = [d for d in devices.values() if d[1:5] == ["tail", "mute", "vss", "vss"]]
    assert len(switches) == 1 and switches[0][5] == "sg13_hv_nmos"


@pytest.mark.parametrize("name", ["ctle1", "ctle2"])
def test_ctle_tail_sits_at_the_degeneration_midpoint(name):
    devices = subckt_devices(name)
    halves = [d for d in devices.values() if d[4] == "rppd" and "em" in d[1:3]
              and {"ep", "en"} & set(d[1:3])]
    assert len(halves) == 2
    feed = [d for d in devices.values() if d[4] == "rppd" and set(d[1:3]) == {"em", "tail"}]
    tails = [d for d in devices.values() if d[1:3] == ["tail", "vbn"]]
    assert len(feed) == 1 and len(tails) == 1 and tails[0][5] == "sg13_lv_nmos"


def test_ctle2_steering_emitters_sit_behind_a_resistor():
    devices = subckt_devices("ctle2")
    for steering, emitter in (("xqmp", "ep"), ("xqmn", "en")):
        node = devices[steering][3]
        assert node != emitter
        resistors = [d for d in devices.values() if d[4] == "rppd" and {d[1], d[2]} == {node, emitter}]
        assert len(resistors) == 1, steering
