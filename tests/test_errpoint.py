"""Tests of the clocked decision point bench's staircase and flip reading."""
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "bench" / "dfe"))
import core_bench  # noqa: E402
import dfemeasure  # noqa: E402
import errpoint  # noqa: E402


def test_preamble_alternates_the_phase_0_decisions():
    levels, steps = errpoint.staircase(0.06, 1)
    preamble = levels[:errpoint.PREAMBLE_BITS]
    phase_0 = [level > 0.06 for bit, level in enumerate(preamble) if core_bench.phase_of(bit) == 0]
    assert phase_0[:4] == [True, False, True, False]
    assert sum(phase_0) * 2 == len(phase_0)
    assert len(levels) == errpoint.PREAMBLE_BITS + len(steps) * errpoint.BITS_PER_LEVEL
    assert steps[0] < 0 < steps[-1]


def test_down_staircase_starts_above_the_line():
    _, steps = errpoint.staircase(0.06, -1)
    assert steps[0] > 0 > steps[-1]


def test_flip_point_is_between_the_last_old_and_first_new_level():
    steps = np.array([-4e-3, -2e-3, 0.0, 2e-3, 4e-3])
    assert errpoint.flip_point(steps, np.array([0.0, 0.0, 0.5, 1.0, 1.0]), 1) == pytest.approx(0.0)
    assert errpoint.flip_point(steps, np.array([0.0, 0.0, 1.0, 1.0, 1.0]), 1) == pytest.approx(-1e-3)
    assert errpoint.flip_point(-steps, np.array([1.0, 1.0, 1.0, 0.5, 0.0]), -1) == pytest.approx(-2e-3)


def test_a_staircase_that_never_flips_fails():
    steps = np.array([-2e-3, 0.0, 2e-3])
    with pytest.raises(dfemeasure.MeasurementError):
        errpoint.flip_point(steps, np.zeros(3), 1)
    with pytest.raises(dfemeasure.MeasurementError):
        errpoint.flip_point(steps, np.ones(3), 1)
