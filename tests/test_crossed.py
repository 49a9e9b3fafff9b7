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


ERROR_TABLE = """h1_code = 55
dlev_code = 12
h1_code dlev_code error_ones_fraction ones_after_one ones_after_zero margin_one_mv margin_zero_mv
      0         0               0.688 7/7            4/4          60.1           70.2
      0        12               0.688 7/7            4/4          20.3           16.3
     55         0               0.688 7/7            4/4          40.0           50.0
     55        12               0.250 {}/7            {}/4          {}           15.2
error_decisions_right = {}
"""


def test_error_table_wants_the_taps_ahead_of_the_threshold():
    assert crossed.judge_errlevel(ERROR_TABLE.format(0, 4, 14.7, 1), None, "x")[0]
    assert not crossed.judge_errlevel(ERROR_TABLE.format(7, 4, 14.7, 0), None, "x")[0]
    assert not crossed.judge_errlevel(ERROR_TABLE.format(0, 3, 14.7, 0), None, "x")[0]
    assert not crossed.judge_errlevel(ERROR_TABLE.format(0, 4, -2.0, 0), None, "x")[0]


def test_error_table_must_be_whole_and_agree_with_the_bench():
    short = "\n".join(line for line in ERROR_TABLE.format(0, 4, 14.7, 1).splitlines()
                      if not line.lstrip().startswith("55        12"))
    with pytest.raises(crossed.ResultError):
        crossed.judge_errlevel(short, None, "x")
    with pytest.raises(crossed.ResultError):
        crossed.judge_errlevel(ERROR_TABLE.format(0, 4, 14.7, 0), None, "x")
    with pytest.raises(crossed.ResultError):
        crossed.judge_errlevel(ERROR_TABLE.format(0, 4, 14.7, 1).replace("dlev_code = 12", ""), None, "x")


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


# power-up from zero where Newton finds no operating point

DECK = """* a block deck
.include header.spice
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
iref_lv vcc vbn 100u
vckp ck0p_src 0 pulse(1.3100 1.6100 5.5000e-11 1.500e-14 1.500e-14 4.7500e-11 1.2500e-10)
vsigp inp_src 0 pwl(0.00000e+00 2.20000 7.75000e-11 2.20000)
vcksp cks_p_src vcc pulse(-0.4500 -0.1500 5.5000e-11 1.500e-14 1.500e-14 4.7500e-11 1.2500e-10)
itap t1_0p 0 4.0000e-04
.options method=gear
.save v(s0p) v(s0n)
.tran 2.500e-13 2.6875e-09 0 2.500e-13
.control
set filetype=binary
run
write pulse.raw
.endc
.end
"""


def test_power_up_deck_ramps_supplies_and_moves_the_stimulus():
    start = 6e-6
    lines = kit.power_up_text(DECK, start).splitlines()
    assert "vvcc vcc 0 pwl(0 0 {ramp} {vcc})" in lines
    assert "vvdd vdd 0 pwl(0 0 {ramp} {vdd})" in lines
    assert "iref_lv vcc vbn pwl(0 0 {ramp} 100u)" in lines
    assert "itap t1_0p 0 pwl(0 0 {ramp} 4.0000e-04)" in lines
    # ground-referred sources follow the supply ramp and keep their waveform, moved by start
    assert (f"vckp ck0p_src_held 0 pulse(1.3100 1.6100 {start + 5.5e-11!r} 1.500e-14 1.500e-14 "
            "4.7500e-11 1.2500e-10)") in lines
    assert "bvckp ck0p_src 0 v=v(ck0p_src_held)*v(vcc)/{vcc}" in lines
    assert f"vsigp inp_src_held 0 pwl(0.00000e+00 2.20000 7.75000e-11 2.20000) td={start!r}" in lines
    # a source referred to vcc follows it already
    assert lines[lines.index("vcksp cks_p_src vcc pulse(-0.4500 -0.1500 "
                             f"{start + 5.5e-11!r} 1.500e-14 1.500e-14 4.7500e-11 1.2500e-10)")]
    assert ".options method=gear" in lines and ".save v(s0p) v(s0n)" in lines
    assert not any(line.startswith((".tran", "run", "write")) for line in lines)
    assert lines[-4:] == [".control", "{control}", ".endc", ".end"]


def test_power_up_deck_replaces_a_swept_source():
    deck = DECK.replace(".tran 2.500e-13 2.6875e-09 0 2.500e-13", ".dc vdiff -0.5 0.5 2m") + "vdiff vd 0 0\n"
    deck = deck.replace("\n.end\n", "\n") + ".end\n"
    lines = kit.power_up_text(deck, 6e-6, sweep=("vdiff", "pwl(0 -0.5 1e-06 0.5)")).splitlines()
    assert "vdiff vd_held 0 pwl(0 -0.5 1e-06 0.5) td=6e-06" in lines
    assert not any(line.startswith(".dc") for line in lines)


def test_power_up_deck_refuses_what_it_cannot_move():
    with pytest.raises(ValueError):
        kit.power_up_text(DECK.replace("pwl(0.00000e+00", "pwl(td=1n 0.00000e+00"), 6e-6)
    with pytest.raises(ValueError):
        kit.power_up_text(DECK.replace("itap t1_0p 0 4.0000e-04", "itap t1_0p 0 pulse(0 1m 1n)"), 6e-6)
    with pytest.raises(ValueError):
        kit.power_up_text(DECK.replace(".control", "").replace(".endc", ""), 6e-6)


def test_only_a_missing_operating_point_starts_a_power_up():
    assert kit.no_operating_point(RuntimeError(
        "ngspice failed on pulse.sp: exit 1; Error: Transient op failed, timestep too small"))
    assert kit.no_operating_point(RuntimeError("op simulation(s) aborted"))
    assert not kit.no_operating_point(RuntimeError("Error: Could not find include file header.spice"))
    assert not kit.no_operating_point(RuntimeError("tran simulation(s) aborted; timestep too small"))


@pytest.mark.parametrize("check", ["ok", "fails"])
def test_ctle_ac_seeds_from_a_power_up_where_newton_fails(tmp_path, monkeypatch, check):
    import ctle_ac
    import numpy as np

    def fake_run(deck, run_dir):
        name = pathlib.Path(deck).name
        if name == "ctle_guess.sp":
            raise RuntimeError("ngspice failed: Error: The operating point could not be simulated successfully.")
        if name == "ctle_seed_check.sp" and check == "fails":
            raise RuntimeError("ngspice failed")
        return "op done", 1.0

    powered = {"v(a)": np.array([0.0, 1.25]), "v(a_held)": np.array([0.0, 1.0]), "time": np.array([0.0, 1.0])}
    monkeypatch.setattr(ctle_ac.kit, "run_ngspice", fake_run)
    monkeypatch.setattr(ctle_ac.kit, "from_power_up", lambda *args, **kwargs: (powered, 3.0))
    if check == "fails":
        with pytest.raises(ctle_ac.ResponseError):
            ctle_ac.run(tmp_path, "header.spice", ["a.sp"])
        return
    ctle_ac.run(tmp_path, "header.spice", ["a.sp"])
    assert (tmp_path / "nodeset.spice").read_text() == ".nodeset v(a)=1.25\n"
    assert "nodeset.spice" in (tmp_path / "ctle_ac.sp").read_text()


def test_other_failures_of_the_ctle_seed_still_stop_the_bench(tmp_path, monkeypatch):
    import ctle_ac

    def fake_run(deck, run_dir):
        raise RuntimeError("ngspice failed: Error: Could not find include file header.spice")

    monkeypatch.setattr(ctle_ac.kit, "run_ngspice", fake_run)
    with pytest.raises(RuntimeError, match="include file"):
        ctle_ac.run(tmp_path, "header.spice", ["a.sp"])


def test_spice_numbers_with_scale_letters():
    assert kit.spice_number("2m") == pytest.approx(2e-3)
    assert kit.spice_number("2.500e-13") == 2.5e-13
    assert kit.spice_number("1MEG") == pytest.approx(1e6)
    assert kit.spice_number("0.25p") == pytest.approx(0.25e-12)
    with pytest.raises(ValueError):
        kit.spice_number("2mil5")
