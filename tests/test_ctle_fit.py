import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
if str(ROOT / "bench") not in sys.path:
    sys.path.insert(0, str(ROOT / "bench"))

import ctle_fit  # noqa: E402

FREQ = np.logspace(7, 11, 241)


def shelf(zero, pole, output=40e9, gain=0.5, freq=FREQ):
    s = 1j * freq
    return gain * (1 + s / zero) / ((1 + s / pole) * (1 + s / output))


@pytest.mark.parametrize("zero, pole", [(1e9, 3e9), (2e9, 3e9), (4e9, 12e9), (0.6e9, 2e9)])
def test_fit_finds_a_known_zero_and_pole(zero, pole):
    found, lower, higher, error = ctle_fit.fit_stage(FREQ, shelf(zero, pole))
    assert found == pytest.approx(zero, rel=0.01)
    assert lower == pytest.approx(pole, rel=0.01)
    assert higher == pytest.approx(40e9, rel=0.05)
    assert error < 0.01


def test_fit_does_not_depend_on_the_gain():
    quiet = ctle_fit.fit_stage(FREQ, shelf(1e9, 3e9, gain=0.1))
    loud = ctle_fit.fit_stage(FREQ, shelf(1e9, 3e9, gain=2.0))
    assert quiet[0] == pytest.approx(loud[0], rel=1e-3)


def test_stage_responses_split_the_cascade():
    first = np.stack([shelf(1e9 / (code + 1), 3e9) for code in range(8)])
    second = np.stack([shelf(6e9 - 0.3e9 * code, 15e9, gain=0.9) for code in range(8)])
    gain = first[:, None, :] * second[None, :, :]
    gain1 = np.repeat(first[:, None, :], 8, axis=1)
    one, two = ctle_fit.stage_responses(FREQ, gain, gain1)
    assert np.allclose(one, first)
    assert np.allclose(two, second)
    assert ctle_fit.fit_stage(FREQ, two[7])[0] == pytest.approx(3.9e9, rel=0.01)


def rows_with(ctle1_zero, ctle2_zero):
    rows = []
    for code in range(8):
        rows.append({"code": code, "ctle1": (1e9, 2e9, 40e9, 0.0), "ctle2": (4e9, 12e9, 40e9, 0.0)})
    rows[3]["ctle1"] = (ctle1_zero, 2e9, 40e9, 0.0)
    rows[5]["ctle2"] = (ctle2_zero, 12e9, 40e9, 0.0)
    return rows


GOOD = {"lowest_db": 5.0, "highest_db": 15.0, "bandwidth_hz": 20e9}


def test_misses_empty_inside_every_window():
    assert ctle_fit.misses(rows_with(1e9, 4e9), GOOD) == []


@pytest.mark.parametrize("ctle1_zero, ctle2_zero, words", [
    (0.45e9, 4e9, "ctle1 code 3"), (1.6e9, 4e9, "ctle1 code 3"),
    (1e9, 2.9e9, "ctle2 code 5"), (1e9, 6.2e9, "ctle2 code 5")])
def test_misses_on_either_side_of_a_window(ctle1_zero, ctle2_zero, words):
    found = ctle_fit.misses(rows_with(ctle1_zero, ctle2_zero), GOOD)
    assert len(found) == 1 and found[0].startswith(words)


def test_ctle1_code_0_has_no_window():
    rows = rows_with(1e9, 4e9)
    rows[0]["ctle1"] = (10e9, 12e9, 40e9, 0.0)
    assert ctle_fit.misses(rows, GOOD) == []


@pytest.mark.parametrize("change, words", [
    ({"lowest_db": 6.5}, "boost at codes 0 0"), ({"highest_db": 13.5}, "boost at codes 7 7"),
    ({"bandwidth_hz": 11e9}, "bandwidth")])
def test_misses_of_the_cascade(change, words):
    found = ctle_fit.misses(rows_with(1e9, 4e9), {**GOOD, **change})
    assert len(found) == 1 and found[0].startswith(words)


def test_garbled_responses_fail():
    broken = shelf(1e9, 3e9)
    broken[50] = np.nan
    with pytest.raises(ctle_fit.FitError):
        ctle_fit.fit_stage(FREQ, broken)
    with pytest.raises(ctle_fit.FitError):
        ctle_fit.fit_stage(FREQ, np.zeros(FREQ.size))
    with pytest.raises(ctle_fit.FitError):
        ctle_fit.fit_stage(FREQ[:10], shelf(1e9, 3e9, freq=FREQ[:10]))
    with pytest.raises(ctle_fit.FitError):
        ctle_fit.fit_stage(FREQ, shelf(1e9, 3e9)[:-1])
    with pytest.raises(ctle_fit.FitError):
        ctle_fit.stage_responses(FREQ, np.ones((8, 7, FREQ.size)), np.ones((8, 8, FREQ.size)))


def test_missing_or_incomplete_table_fails(tmp_path):
    with pytest.raises(ctle_fit.FitError):
        ctle_fit.table(tmp_path / "absent.npz")
    np.savez(tmp_path / "partial.npz", freq=FREQ, gain=np.ones((8, 8, FREQ.size), complex))
    with pytest.raises(ctle_fit.FitError):
        ctle_fit.table(tmp_path / "partial.npz")
