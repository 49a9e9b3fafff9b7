import math
import pathlib
import sys

import numpy
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "bench"))
from dac import measure  # noqa: E402


# linearity

def ideal_ramp(lsb=16e-6, offset=1e-9):
    codes = numpy.arange(64)
    return codes, offset + codes * lsb


def test_linearity_of_ideal_ramp_is_zero():
    codes, currents = ideal_ramp()
    fit = measure.linearity(codes, currents)
    assert fit["lsb"] == pytest.approx(16e-6, rel=1e-9)
    assert fit["full_scale"] == pytest.approx(63 * 16e-6, rel=1e-9)
    assert numpy.max(numpy.abs(fit["dnl"])) < 1e-9
    assert numpy.max(numpy.abs(fit["inl"])) < 1e-9


def test_midscale_step_error_gives_known_dnl_and_inl():
    # bit 5 half an LSB short: code 32 onwards drops by 0.5 LSB
    codes, currents = ideal_ramp()
    currents = currents - 0.5 * 16e-6 * (codes >= 32)
    fit = measure.linearity(codes, currents)
    lsb = (currents[-1] - currents[0]) / 63
    assert fit["lsb"] == pytest.approx(lsb)
    assert fit["dnl"][31] == pytest.approx((currents[32] - currents[31]) / lsb - 1)
    assert fit["dnl_worst"] == pytest.approx(fit["dnl"][31])
    assert fit["dnl_worst"] < -0.4
    assert abs(fit["inl_worst"]) == pytest.approx(numpy.max(numpy.abs(fit["inl"])))
    assert 0.2 < abs(fit["inl_worst"]) < 0.3


def test_worst_dnl_keeps_sign_in_both_orders():
    codes, currents = ideal_ramp()
    low = currents.copy()
    low[10:] += 0.3 * 16e-6
    low[40:] -= 0.8 * 16e-6
    high = currents.copy()
    high[10:] -= 0.8 * 16e-6
    high[40:] += 0.3 * 16e-6
    assert measure.linearity(codes, low)["dnl_worst"] < -0.7
    assert measure.linearity(codes, high)["dnl_worst"] < -0.7
    assert numpy.argmin(measure.linearity(codes, low)["dnl"]) == 39
    assert numpy.argmin(measure.linearity(codes, high)["dnl"]) == 9


def test_code_order_does_not_matter():
    codes, currents = ideal_ramp()
    currents = currents + 1e-7 * numpy.sin(codes)
    order = numpy.random.default_rng(7).permutation(64)
    a = measure.linearity(codes, currents)
    b = measure.linearity(codes[order], currents[order])
    assert numpy.allclose(a["inl"], b["inl"])


def test_linearity_rejects_bad_input():
    codes, currents = ideal_ramp()
    with pytest.raises(ValueError):
        measure.linearity(numpy.where(codes == 7, 6, codes), currents)
    with pytest.raises(ValueError):
        measure.linearity(codes[1:], currents[1:])
    with pytest.raises(ValueError):
        measure.linearity(codes, -currents)
    garbled = currents.copy()
    garbled[5] = math.nan
    with pytest.raises(ValueError):
        measure.linearity(codes, garbled)
    with pytest.raises(ValueError):
        measure.linearity(codes, currents[:10])


# PTAT fit

def test_ptat_fit_of_ideal_source():
    temps = numpy.arange(-40, 106, 5.0)
    currents = 32e-6 * (temps + 273.15) / 298.15
    fit = measure.ptat_fit(temps, currents)
    assert fit["slope"] == pytest.approx(32e-6 / 298.15, rel=1e-6)
    assert fit["at_reference"] == pytest.approx(32e-6, rel=1e-6)
    assert fit["zero_kelvin"] == pytest.approx(0.0, abs=1e-6)
    assert fit["relative_slope"] == pytest.approx(1 / 298.15, rel=1e-6)


def test_ptat_fit_sees_sign_and_offset():
    temps = numpy.array([-40.0, 25.0, 105.0])
    falling = measure.ptat_fit(temps, 40e-6 - 0.05e-6 * temps)
    assert falling["slope"] == pytest.approx(-0.05e-6)
    flat_plus_ptat = measure.ptat_fit(temps, 10e-6 + 32e-6 * (temps + 273.15) / 298.15)
    assert flat_plus_ptat["zero_kelvin"] < -50.0


def test_ptat_fit_rejects_bad_input():
    with pytest.raises(ValueError):
        measure.ptat_fit([25.0, 30.0], [1e-6, 2e-6])
    with pytest.raises(ValueError):
        measure.ptat_fit([25.0, 26.0, 27.0], [1e-6, 1.1e-6, 1.2e-6])
    with pytest.raises(ValueError):
        measure.ptat_fit([-40.0, 25.0, 105.0], [1e-6, math.nan, 2e-6])
    with pytest.raises(ValueError):
        measure.ptat_fit([-40.0, 25.0, 105.0], [-1e-6, -2e-6, -3e-6])


# settling and crossings

def test_settling_of_exponential():
    time = numpy.linspace(0, 10e-9, 10001)
    tau = 0.5e-9
    rising = numpy.where(time < 1e-9, 0.0, 1.0 - numpy.exp(-(time - 1e-9) / tau))
    expected = tau * math.log(1 / 0.01)
    assert measure.settling_time(time, rising, 1e-9, 1.0, 0.01) == pytest.approx(expected, rel=0.01)
    falling = 1.0 - rising
    assert measure.settling_time(time, falling, 1e-9, 0.0, 0.01) == pytest.approx(expected, rel=0.01)


def test_settling_rejects_unsettled_trace():
    time = numpy.linspace(0, 1e-9, 101)
    ramp = time / 1e-9
    with pytest.raises(ValueError):
        measure.settling_time(time, ramp, 0.0, 2.0, 0.01)
    with pytest.raises(ValueError):
        measure.settling_time(time, ramp, 2e-9, 1.0, 0.01)


def test_crossing_direction_and_time():
    time = numpy.linspace(0, 4e-9, 401)
    pulse = numpy.where((time > 1e-9) & (time < 3e-9), 1.2, 0.0)
    up = measure.crossing(time, pulse, 0.6, True)
    down = measure.crossing(time, pulse, 0.6, False)
    assert 1.0e-9 < up < 1.02e-9
    assert 3.0e-9 - 0.02e-9 < down < 3.0e-9 + 0.02e-9
    with pytest.raises(ValueError):
        measure.crossing(time, pulse, 0.6, True, after=up)


def test_wrdata_reader_checks_columns(tmp_path):
    path = tmp_path / "data.dat"
    path.write_text("0 1 0 2\n1 3 1 4\n")
    scale, (first, second) = measure.read_wrdata(path, 2)
    assert list(second) == [2.0, 4.0]
    with pytest.raises(ValueError):
        measure.read_wrdata(path, 3)
    with pytest.raises(FileNotFoundError):
        measure.read_wrdata(tmp_path / "missing.dat", 1)


def test_print_reader_needs_every_name():
    log = "i(vop) = -9.8e-04\ni(von) = 1.0e-11\n"
    values = measure.read_prints(log, ["i(vop)", "i(von)"])
    assert values["i(vop)"] == [-9.8e-4]
    with pytest.raises(ValueError):
        measure.read_prints(log, ["i(vop)", "v(sum)"])
