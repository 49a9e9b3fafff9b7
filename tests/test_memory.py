"""Tests of the thermal memory figures on made-up slicers with known trips."""
import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "bench"))
import memory_fit as fit  # noqa: E402

MV = 1e-3
PERIOD = fit.PERIOD
DELAYS = (2, 4, 8, 16, 32, 64, 128)


def memory_after(length, first=0.4 * MV, rise=3 * MV, tau=5e-9):
    return first + rise * (1 - math.exp(-(length - 1) * PERIOD / tau))


def make_log(gain=30.0, offset=0.3 * MV, asymmetry=0.0, tau=5e-9, first=0.4 * MV, rise=3 * MV,
             long_memory=4 * MV, spacing=128, recovery_sign=-1, drop=(), end=True, extra=()):
    """A log of a slicer whose read output is gain (x - trip) near each trip."""
    lines = ["memory_slicer l1_0", f"memory_spacing {spacing}"]

    def probes(kind, length, sign, trip, count=2):
        for index, x in enumerate((trip + 1.3 * MV, trip - 0.6 * MV)[:count]):
            out = gain * (x - trip)
            lines.append(f"memory_probe {kind} {length} {sign} {index + 1} {x:.6e} {out:.6e}")

    for length in fit.RUNS:
        if length in drop:
            continue
        shift = memory_after(length, first, rise, tau)
        probes("run", length, 1, offset - shift + asymmetry)
        probes("run", length, -1, offset + shift + asymmetry)
    probes("long", 0, 1, offset - long_memory)
    probes("long", 0, -1, offset + long_memory)
    rest = memory_after(1, first, rise, tau)
    for delay in DELAYS:
        shift = rest + (long_memory - rest) * math.exp(-delay * PERIOD / tau)
        probes("recovery", delay, recovery_sign, offset - recovery_sign * shift, count=1)
    lines += list(extra)
    if end:
        lines.append("memory_end")
    return "\n".join(lines) + "\n"


def figures(text):
    result = {}
    for line in fit.report(text).splitlines():
        name, value = line.split(" = ")
        result[name] = value
    return result


def test_known_slicer_gives_its_shifts_and_time_constant():
    result = figures(make_log())
    assert result["slicer"] == "l1_0"
    assert float(result["trip_balanced_mv"]) == pytest.approx(0.3, abs=1e-3)
    for length in fit.RUNS:
        expected = memory_after(length) / MV
        assert float(result[f"memory_{length}_mv"]) == pytest.approx(expected - memory_after(1) / MV + 0.4, abs=2e-3)
        assert float(result[f"shift_ones_{length}_mv"]) == pytest.approx(float(result[f"shift_zeros_{length}_mv"]), abs=2e-3)
    assert float(result["memory_long_mv"]) == pytest.approx(4.0, abs=2e-3)
    assert float(result["tau_ns"]) == pytest.approx(5.0, rel=0.02)
    assert float(result["tau_recovery_ns"]) == pytest.approx(5.0, rel=0.02)
    assert float(result["read_gain"]) == pytest.approx(30.0, rel=1e-3)


def test_memory_is_half_the_difference_and_twice_the_memory_reads_twice():
    one = figures(make_log(rise=2 * MV))
    two = figures(make_log(rise=4 * MV, first=0.8 * MV))
    assert float(two["memory_31_mv"]) == pytest.approx(2 * float(one["memory_31_mv"]), rel=1e-3)


def test_memory_that_favours_the_other_decision_reads_negative():
    result = figures(make_log(rise=-3 * MV, first=-0.4 * MV, long_memory=-4 * MV))
    assert float(result["memory_31_mv"]) < -1.5
    assert float(result["memory_long_mv"]) == pytest.approx(-4.0, abs=2e-3)


def test_asymmetry_moves_both_trips_the_same_way():
    result = figures(make_log(asymmetry=0.7 * MV))
    # the balanced trip is taken after single decisions, so it moves with them
    assert float(result["asymmetry_1_mv"]) == pytest.approx(0.0, abs=1e-3)
    assert float(result["trip_balanced_mv"]) == pytest.approx(1.0, abs=1e-3)
    assert float(result["memory_16_mv"]) == pytest.approx(figures(make_log())["memory_16_mv"] and
                                                          float(figures(make_log())["memory_16_mv"]), abs=1e-3)


def test_ones_and_zeros_are_told_apart():
    # a shift on the runs of ones only: ones and zeros must differ, and swap with the sign
    text = make_log()
    lines = []
    for line in text.splitlines():
        fields = line.split()
        if fields[:2] == ["memory_probe", "run"] and fields[2] == "31" and fields[3] == "1":
            x, out = float(fields[5]), float(fields[6])
            out += 30.0 * 1 * MV
            line = " ".join(fields[:6] + [f"{out:.6e}"])
        lines.append(line)
    result = figures("\n".join(lines) + "\n")
    assert float(result["shift_ones_31_mv"]) == pytest.approx(float(result["shift_zeros_31_mv"]) + 1.0, abs=2e-3)


def test_time_constant_follows_the_slicer():
    result = figures(make_log(tau=2e-9))
    assert float(result["tau_ns"]) == pytest.approx(2.0, rel=0.02)


def test_missing_run_fails():
    with pytest.raises(fit.MeasurementError):
        fit.report(make_log(drop=(16,)))


def test_log_without_its_end_fails():
    with pytest.raises(fit.MeasurementError):
        fit.report(make_log(end=False))


def test_missed_stop_fails():
    with pytest.raises(fit.MeasurementError):
        fit.report(make_log(extra=["memory_stopped_early"]))


def test_garbled_probe_fails():
    with pytest.raises(fit.MeasurementError):
        fit.report(make_log(extra=["memory_probe run 4 1 1 nan"]))
    with pytest.raises(fit.MeasurementError):
        fit.report(make_log(extra=["memory_probe run 4 2 1 0.001 0.002"]))


def test_probe_outside_the_linear_range_fails():
    text = make_log()
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if line.startswith("memory_probe long 0 1 "):
            fields = line.split()
            lines[index] = " ".join(fields[:6] + ["0.35"])
            break
    with pytest.raises(fit.MeasurementError):
        fit.report("\n".join(lines) + "\n")


def test_short_spacing_fails():
    with pytest.raises(fit.MeasurementError):
        fit.report(make_log(spacing=40))


def test_recovery_after_ones_reads_the_same():
    after_zeros = figures(make_log())
    after_ones = figures(make_log(recovery_sign=1))
    assert float(after_ones["tau_recovery_ns"]) == pytest.approx(float(after_zeros["tau_recovery_ns"]), rel=1e-3)


def test_fit_recovery_known_curve():
    delays = np.array(DELAYS, dtype=float)
    values = 1e-3 + 4e-3 * np.exp(-delays * PERIOD / 3e-9)
    tau, amplitude, rest = fit.fit_recovery(delays, values)
    assert tau == pytest.approx(3e-9, rel=1e-3)
    assert amplitude == pytest.approx(4e-3, rel=1e-3)
    assert rest == pytest.approx(1e-3, rel=1e-3)


def test_aborted_transient_fails():
    with pytest.raises(fit.MeasurementError):
        fit.report(make_log(extra=["tran simulation(s) aborted"]))
