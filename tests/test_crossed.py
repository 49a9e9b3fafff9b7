import json
import pathlib
import sys
import tomllib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
if str(ROOT / "bench") not in sys.path:
    sys.path.insert(0, str(ROOT / "bench"))

import crossed  # noqa: E402
import kit  # noqa: E402


# crossed cases against the locked corners

def test_locked_corners_keep_their_settings():
    table = tomllib.loads((ROOT / "signoff" / "lane.limits.toml").read_text())
    for corner in table["corner"]:
        settings = kit.corner_settings(corner["name"])
        assert settings["process"] == corner["process"]
        assert settings["temp"] == corner["temp"]
        assert settings["vdd"] == corner["vdd"]
        assert settings["res"] == corner.get("res", "typ")
        assert settings["vcc"] == corner.get("params", {}).get("vcc", 2.5)


def test_crossed_cases_stay_out_of_the_locked_corners():
    assert not set(kit.CROSSED) & set(kit.corners())
    text = (ROOT / "signoff" / "lane.limits.toml").read_text() + (ROOT / "signoff" / "lane.toml").read_text()
    for name in kit.CROSSED:
        assert name not in text


def test_crossed_cases_move_what_they_name():
    cold = kit.corner_settings("slow_cold")
    assert (cold["process"], cold["hbt"], cold["temp"], cold["vdd"], cold["vcc"]) == ("ss", "wcs", -40, 1.14, 2.375)
    hot = kit.corner_settings("fast_hot_low")
    assert (hot["process"], hot["res"], hot["temp"], hot["vdd"], hot["vcc"]) == ("ff", "bcs", 105, 1.14, 2.375)


@pytest.mark.parametrize("name, expected", [
    ("slow_vcc_high_vdd_low", ("ss", 105, 2.625, 1.14)),
    ("slow_vcc_low_vdd_high", ("ss", 105, 2.375, 1.26)),
    ("fast_vcc_high_vdd_low", ("ff", -40, 2.625, 1.14)),
    ("fast_vcc_low_vdd_high", ("ff", -40, 2.375, 1.26)),
])
def test_split_supply_cases_put_the_supplies_at_opposite_ends(name, expected):
    settings = kit.corner_settings(name)
    assert (settings["process"], settings["temp"], settings["vcc"], settings["vdd"]) == expected
    wcs = kit.corner_settings("fast_passives_wcs")
    assert (wcs["process"], wcs["res"], wcs["cap"], wcs["hbt"]) == ("ff", "wcs", "wcs", "bcs")
    bcs = kit.corner_settings("slow_passives_bcs")
    assert (bcs["process"], bcs["res"], bcs["cap"], bcs["hbt"]) == ("ss", "bcs", "bcs", "wcs")
    for settings in (wcs, bcs):
        assert (settings["temp"], settings["vdd"], settings["vcc"]) == (25, 1.2, 2.5)
    header = kit.header_text(bcs)
    assert "res_bcs" in header and "cap_bcs" in header and "hbt_wcs" in header and "mos_ss" in header


def test_overrides_win_and_unknown_names_fail():
    assert kit.corner_settings("tt", res="wcs", temp=105)["res"] == "wcs"
    assert kit.corner_settings("slow_cold", temp=0)["temp"] == 0
    with pytest.raises(KeyError):
        kit.corner_settings("nokit_corner")


# reading bench outputs

def test_value_reads_one_line_and_rejects_two_or_none():
    assert crossed.value("x\nreturn_loss_db = 12.5\n", "return_loss_db") == 12.5
    with pytest.raises(crossed.ResultError):
        crossed.value("return_loss_db = 1\nreturn_loss_db = 2\n", "return_loss_db")
    with pytest.raises(crossed.ResultError):
        crossed.value("nothing here\n", "return_loss_db")
    with pytest.raises(crossed.ResultError):
        crossed.value("return_loss_db = nan-ish\n", "return_loss_db")


def test_return_loss_judged_against_eight_db():
    assert crossed.judge_input("return_loss_db = 8.5\n", None, "x")[0]
    assert not crossed.judge_input("return_loss_db = 7.9\n", None, "x")[0]


def test_operating_point_limits_on_both_sides():
    line = "HBT Vce {} to {} V, tail nodes {} to {} V\n"
    assert crossed.judge_ctle_op(line.format(0.62, 1.3, 0.4, 0.9), None, "x")[0]
    assert not crossed.judge_ctle_op(line.format(0.29, 1.3, 0.4, 0.9), None, "x")[0]
    assert not crossed.judge_ctle_op(line.format(0.62, 1.51, 0.4, 0.9), None, "x")[0]
    assert not crossed.judge_ctle_op(line.format(0.62, 1.3, 0.24, 0.9), None, "x")[0]
    assert not crossed.judge_ctle_op(line.format(0.62, 1.3, 0.4, 1.21), None, "x")[0]
    with pytest.raises(crossed.ResultError):
        crossed.judge_ctle_op("HBT Vce garbled\n", None, "x")


def test_latch_delay_limit():
    text = "clock_to_q_ps = {} (mean 8, 6 edges)\noutput_swing_mv_diff = 350\n"
    assert crossed.judge_latch(text.format(14.9), None, "x")[0]
    assert not crossed.judge_latch(text.format(15.1), None, "x")[0]


ERROR_TABLE = """h1_code dlev_code error_ones_fraction ones_after_one ones_after_zero
      0         0               0.688 7/7            4/4
      0        22               0.688 7/7            4/4
     25         0               0.688 7/7            4/4
     25        22               0.250 {}/7            {}/4
"""


def test_error_table_wants_the_taps_ahead_of_the_threshold():
    assert crossed.judge_errlevel(ERROR_TABLE.format(0, 4), None, "x")[0]
    assert not crossed.judge_errlevel(ERROR_TABLE.format(7, 4), None, "x")[0]
    assert not crossed.judge_errlevel(ERROR_TABLE.format(0, 3), None, "x")[0]
    short = "\n".join(ERROR_TABLE.format(0, 4).splitlines()[:-1])
    with pytest.raises(crossed.ResultError):
        crossed.judge_errlevel(short, None, "x")


CONVERTER = """corner x, cpu 30 s
clk2g duty cycle        {} %
delay, clock / data     233 / 195 ps
din setup / hold        {} / 257 ps
pair gates              0.930 to {} V
pair tail, lowest       0.300 V
"""


def test_converter_duty_gates_and_capture():
    assert crossed.judge_converter(CONVERTER.format(50.0, 222, 1.19), None, "x")[0]
    assert not crossed.judge_converter(CONVERTER.format(44.8, 222, 1.19), None, "x")[0]
    assert not crossed.judge_converter(CONVERTER.format(55.6, 222, 1.19), None, "x")[0]
    assert not crossed.judge_converter(CONVERTER.format(50.0, -5, 1.19), None, "x")[0]
    assert not crossed.judge_converter(CONVERTER.format(50.0, 222, 1.33), None, "x")[0]


def test_h1_loop_needs_time_and_no_wrong_decisions():
    text = "h1_decision_errors = {}\nh1_loop_ps = {} at 48% duty\n"
    assert crossed.judge_h1loop(text.format(0, 50.5), None, "x")[0]
    assert not crossed.judge_h1loop(text.format(4, 50.5), None, "x")[0]
    assert not crossed.judge_h1loop(text.format(0, 66.6), None, "x")[0]
    assert not crossed.judge_h1loop(text.format("0 and 1 loops not timed", 50.5), None, "x")[0]


def test_level_shifter_reads_its_own_case(tmp_path):
    entry = {"full_swing": False, "delay_in_rise_to_out_rise_ps": 900.0, "delay_in_fall_to_out_fall_ps": 1200.0}
    (tmp_path / "lvl_shift_case.json").write_text(json.dumps({"case": entry}))
    passed, figure = crossed.judge_lvl_shift("", tmp_path, "case")
    assert not passed and "900 to 1200 ps" in figure
    with pytest.raises(crossed.ResultError):
        crossed.judge_lvl_shift("", tmp_path, "other")
