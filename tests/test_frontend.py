import pathlib
import re
import subprocess

import numpy as np
import pytest

import ctle_ac

ROOT = pathlib.Path(__file__).resolve().parent.parent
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


def test_bandwidth_is_found_above_the_peak():
    # zero at 3 GHz, triple pole at 10 GHz: rises first, then falls 3 dB under DC
    response = single_zero(3e9) / (1 + 1j * FREQ / 10e9) ** 3
    magnitude = 20 * np.log10(np.abs(response / response[0]))
    assert np.any(magnitude < -3)
    expected = FREQ[np.argmax(magnitude < -3)]
    assert ctle_ac.bandwidth_hz(FREQ, response) == pytest.approx(expected, rel=0.04)
    assert ctle_ac.bandwidth_hz(FREQ, response) > 12e9


def test_bandwidth_beyond_the_sweep_is_infinite():
    assert ctle_ac.bandwidth_hz(FREQ, single_zero(4e9)) == float("inf")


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
