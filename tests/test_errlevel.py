"""Tests of the error-decision bench's code rule and level reading on known levels."""
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "bench" / "dfe"))
import core_bench  # noqa: E402
import dfemeasure  # noqa: E402
import errlevel  # noqa: E402

UI = core_bench.UI
STATIC = {"gain": 1.3, "h1_step": 2.7e-3, "offset": 2e-3, "dlev_step": 9.9e-3}


def test_pattern_has_both_kinds_of_one():
    bits = errlevel.PATTERN
    judged = errlevel.judged_bits(bits)
    after_one = [bit for bit in judged if bits[bit] and bits[bit - 1]]
    after_zero = [bit for bit in judged if bits[bit] and not bits[bit - 1]]
    assert (len(after_one), len(after_zero)) == (7, 4)


def test_codes_leave_the_margin_on_both_tight_sides():
    # levels in volts at the summer output: a one after a zero sits lower, as the summer settles
    plain = {1: (0.255, 0.262), 0: (0.215, 0.24)}
    h1 = errlevel.codes_from_levels(STATIC, plain, errlevel.MARGIN)
    shift = h1 * STATIC["h1_step"]
    tapped = {1: (plain[1][0] - shift, plain[1][1] - shift), 0: (plain[0][0] + shift, plain[0][1] + shift)}
    dlev = errlevel.dlev_code(STATIC, plain, tapped)
    tight_on, _ = errlevel.margins(STATIC, tapped, dlev, expect_after_one=False)
    _, tight_off = errlevel.margins(STATIC, plain, dlev, expect_after_one=True)
    half_step = STATIC["dlev_step"] / STATIC["gain"] / 2
    assert tight_on + tight_off >= 2 * errlevel.MARGIN - 1e-9
    assert min(tight_on, tight_off) >= errlevel.MARGIN - half_step - 1e-9
    assert h1 * STATIC["h1_step"] >= plain[1][1] - plain[0][0]


def test_codes_follow_the_levels():
    low = {1: (0.20, 0.21), 0: (0.17, 0.19)}
    high = {1: (0.30, 0.31), 0: (0.27, 0.29)}
    tapped_low = {1: (0.15, 0.16), 0: (0.22, 0.24)}
    tapped_high = {1: (0.25, 0.26), 0: (0.32, 0.34)}
    assert errlevel.codes_from_levels(STATIC, low, 0.015) == errlevel.codes_from_levels(STATIC, high, 0.015)
    assert errlevel.dlev_code(STATIC, high, tapped_high) > errlevel.dlev_code(STATIC, low, tapped_low)


def test_levels_read_over_the_window():
    bits = errlevel.PATTERN
    time = np.arange(0, (len(bits) + 1) * UI, 0.25e-12)
    summer = np.zeros_like(time)
    for bit in errlevel.judged_bits(bits):
        instant = core_bench.sampling_instant(bit)
        inside = (time >= instant + errlevel.WINDOW[0]) & (time <= instant + errlevel.WINDOW[1])
        summer[inside] = np.linspace(0.2, 0.3, inside.sum()) if bits[bit - 1] else 0.1
    raw = {"time": time, "v(s0p)": summer / 2, "v(s0n)": -summer / 2}
    levels = errlevel.summer_levels(raw, bits)
    assert levels[1] == pytest.approx((0.2, 0.3))
    assert levels[0] == pytest.approx((0.1, 0.1))


def test_undecided_error_latch_raises():
    bits = errlevel.PATTERN
    time = np.arange(0, (len(bits) + 1) * UI, 1e-12)
    raw = {"time": time, "v(ep)": np.full_like(time, 0.02), "v(en)": np.zeros_like(time)}
    with pytest.raises(dfemeasure.MeasurementError):
        errlevel.error_decisions(raw, bits)
