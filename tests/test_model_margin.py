import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
for folder in ("bench", "budget", "channel"):
    if str(ROOT / folder) not in sys.path:
        sys.path.insert(0, str(ROOT / folder))

import model_params as mp  # noqa: E402

DRIVER = """\
#include "rxm_margin.h"
#include <cstdio>
#include <cstdlib>

int main(int argc, char **argv) {
    if (argc != 10) return 2;
    double v[9];
    for (int i = 0; i < 9; i++) v[i] = std::strtod(argv[i + 1], nullptr);
    double inner = rxm::lower_eye(v[0], v[1], v[2], v[3]);
    rxm::Margin margin = rxm::margin_at_1e12(inner, v[4], v[5], v[6], v[7] * v[8]);
    std::printf("%.12g %.12g %.12g\\n", inner, margin.sigma_v, margin.margin_v);
    return 0;
}
"""


@pytest.fixture(scope="module")
def driver(tmp_path_factory):
    compiler = shutil.which("g++")
    if compiler is None:
        pytest.fail("g++ is not installed: the model's margin arithmetic cannot be checked")
    folder = tmp_path_factory.mktemp("margin")
    source = folder / "margin_driver.cpp"
    source.write_text(DRIVER)
    image = folder / "margin_driver"
    subprocess.run([compiler, "-std=c++17", "-O1", "-I", str(ROOT / "model"), "-o", str(image), str(source)],
                   check=True, capture_output=True, text=True)
    return image


def figures(driver, one, zero, noise_v, jitter_s, slope_v_per_s, g_scale, summer_gain):
    """(inner eye, sigma, margin) of the harness for two phases, one and zero as pairs."""
    args = [one[0], zero[0], one[1], zero[1], noise_v, jitter_s, slope_v_per_s, g_scale, summer_gain]
    run = subprocess.run([str(driver)] + [repr(float(value)) for value in args],
                         check=True, capture_output=True, text=True)
    return [float(value) for value in run.stdout.split()]


def test_margin_of_a_known_eye(driver):
    # 200 mV inner eye, 1 mV noise and 0.5 ps on a 2 mV/ps slope (1 mV): sigma is
    # sqrt(2) mV at the summer input, times 1.5 at its output, 7.03 of it on each side
    inner, sigma, margin = figures(driver, (0.15, 0.15), (-0.05, -0.05), 1e-3, 0.5e-12, 2e9, 1.0, 1.5)
    assert inner == pytest.approx(0.200, abs=1e-12)
    assert sigma == pytest.approx(1.41421356e-3, rel=1e-6)
    assert margin == pytest.approx(0.2 - 2 * 7.03 * 1.5 * 1.41421356e-3, abs=1e-9)
    assert margin == pytest.approx(0.170174, abs=1e-5)


@pytest.mark.parametrize("noise_v, jitter_s, slope, expected_sigma", [
    (2e-3, 0.0, 3e9, 2e-3),
    (0.0, 1e-12, 3e9, 3e-3),
    (3e-3, 1e-12, 4e9, 5e-3),
])
def test_noise_and_jitter_add_in_power(driver, noise_v, jitter_s, slope, expected_sigma):
    _, sigma, margin = figures(driver, (0.2, 0.2), (-0.1, -0.1), noise_v, jitter_s, slope, 2.0, 0.5)
    assert sigma == pytest.approx(expected_sigma, rel=1e-9)
    assert margin == pytest.approx(0.3 - 14.06 * expected_sigma, abs=1e-9)


def test_noiseless_margin_is_the_inner_eye(driver):
    inner, sigma, margin = figures(driver, (0.12, 0.12), (-0.08, -0.08), 0.0, 0.0, 5e9, 1.0, 1.0)
    assert sigma == 0.0
    assert margin == pytest.approx(inner, abs=1e-15) and inner == pytest.approx(0.2, abs=1e-12)


def test_lower_phase_sets_the_eye_in_either_order(driver):
    first_low = figures(driver, (0.10, 0.15), (-0.05, -0.05), 1e-3, 0.0, 1e9, 1.0, 1.0)
    second_low = figures(driver, (0.15, 0.10), (-0.05, -0.05), 1e-3, 0.0, 1e9, 1.0, 1.0)
    assert first_low[0] == pytest.approx(0.15, abs=1e-12)
    assert second_low[0] == pytest.approx(0.15, abs=1e-12)
    assert first_low[2] == pytest.approx(0.15 - 14.06e-3, abs=1e-9)
    # a high zero counts as much as a low one
    assert figures(driver, (0.15, 0.15), (-0.05, 0.02), 0.0, 0.0, 1e9, 1.0, 1.0)[0] == pytest.approx(0.13, abs=1e-12)
    assert figures(driver, (0.15, 0.15), (0.02, -0.05), 0.0, 0.0, 1e9, 1.0, 1.0)[0] == pytest.approx(0.13, abs=1e-12)


def test_a_closed_eye_gives_a_negative_margin(driver):
    inner, _, margin = figures(driver, (0.01, 0.2), (0.02, -0.2), 1e-3, 0.0, 1e9, 1.0, 1.0)
    assert inner == pytest.approx(-0.01, abs=1e-12)
    assert margin == pytest.approx(-0.01 - 14.06e-3, abs=1e-9)


def test_harness_takes_its_margin_from_the_header():
    text = (ROOT / "model" / "rx_model_main.cpp").read_text()
    assert '#include "rxm_margin.h"' in text
    assert "rxm::margin_at_1e12(" in text and "rxm::lower_eye(" in text
    assert "7.03" not in text


def test_model_margin_on_the_logic_case():
    # The logic bench's case states 2 mV of noise and no jitter, so sigma is 2 mV exactly
    # and the margin sits 2 x 7.03 x summer gain x 2 mV under the inner eye.
    case = ROOT / "tests" / "cases" / "logic_params_tt.txt"
    if not mp.MODEL.exists():
        pytest.fail(f"{mp.MODEL} is missing: run make model-build first")
    figures, _, _ = mp.run_model(case, "train", 1)
    gain = next(float(line.split()[2]) for line in case.read_text().splitlines()
                if line.startswith("summer_gain "))
    assert figures["noise_mv"] == pytest.approx(2.0) and figures["jitter_ps"] == 0
    assert figures["sigma_mv"] == pytest.approx(2.0, abs=1e-3)
    assert figures["margin_mv"] == pytest.approx(figures["inner_eye_mv"] - 2 * 7.03 * gain * 2.0, abs=0.02)
