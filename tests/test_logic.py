"""Tests of the logic bench's own measurements and of the parameter case generator."""
import io
import pathlib
import shutil
import stat
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "bench"))

import logic  # noqa: E402
import logic_case  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent


def test_parse_figures_reads_name_value_lines():
    text = "training_us = 127.05\nsome log line\nprbs31_errors = 0\ncode_tap2 = -7\n"
    figures = logic.parse_figures(text)
    assert figures == {"training_us": 127.05, "prbs31_errors": 0.0, "code_tap2": -7.0}


def test_parse_figures_refuses_a_garbled_value():
    with pytest.raises(logic.BenchError):
        logic.parse_figures("prbs31_errors = many\n")


def test_need_refuses_a_missing_figure():
    assert logic.need({"a": 1.0, "b": 2.0}, "b", "a") == [2.0, 1.0]
    with pytest.raises(logic.BenchError):
        logic.need({"a": 1.0}, "a", "mode")


def test_within_is_symmetric_and_tight():
    assert logic.within(32.7, 33.2, 2)
    assert logic.within(33.2, 32.7, 2)
    assert not logic.within(30.0, 33.2, 2)
    assert not logic.within(33.2, 30.0, 2)
    # a factor of 2 on the code is caught
    assert not logic.within(16.6, 33.2, 2)


def _runner(tmp_path, exit_code, output):
    model = tmp_path / "fake_model"
    model.write_text(f"#!/bin/sh\nprintf '{output}'\nexit {exit_code}\n")
    model.chmod(model.stat().st_mode | stat.S_IEXEC)
    return logic.Runner(model, tmp_path, tmp_path / "params.txt")


def test_runner_counts_failed_checks(tmp_path):
    runner = _runner(tmp_path, 0, "mode = 5\\nstatus = 6\\n")
    figures = runner.run("case")
    runner.case("case", figures, mode=5, status=4)
    assert runner.checks == 2
    assert runner.failures == ["case.status"]


def test_runner_takes_a_design_failure_as_a_failed_check(tmp_path):
    runner = _runner(tmp_path, logic.DESIGN_FAILED, "mode = 5\\n")
    figures = runner.run("case")
    assert figures is None
    runner.case("case", figures, mode=4)
    assert runner.failures == ["case"]


def test_runner_raises_when_a_case_cannot_run(tmp_path):
    runner = _runner(tmp_path, 2, "")
    with pytest.raises(logic.BenchError):
        runner.run("case")


def test_derived_case_appends_the_replacement(tmp_path, monkeypatch):
    base = tmp_path / "base.txt"
    base.write_text("offset 0 0\n")
    monkeypatch.setattr(logic, "CASE", base)
    path = logic.derived_case(tmp_path, "high", ["offset 0 0.09"])
    assert path.read_text().splitlines() == ["offset 0 0", "offset 0 0.09"]


def test_case_generator_writes_volts_at_the_documented_index():
    cursors = np.zeros((8, 8, 5))
    cursors[5, 7] = [0.0, 1.0, 6.0, 311.7, -14.9]
    cursors[0, 1, 3] = 150.0
    out = io.StringIO()
    logic_case.write(cursors, out)
    lines = {tuple(line.split()[:2]): float(line.split()[2])
             for line in out.getvalue().splitlines() if not line.startswith("#")}
    assert lines[("pulse_len", "0")] == 5
    assert lines[("pulse_pre", "0")] == 3
    pair = 5 * 8 + 7
    assert lines[("pulse", str(pair * 5 + 3))] == pytest.approx(0.3117)
    assert lines[("pulse", str(pair * 5 + 4))] == pytest.approx(-0.0149)
    assert lines[("pulse", str(1 * 5 + 3))] == pytest.approx(0.150)
    assert lines[("tap_lsb", "1")] == pytest.approx(2.71e-3 / 1.317, rel=1e-5)


def test_case_generator_refuses_a_garbled_table():
    with pytest.raises(ValueError):
        logic_case.write(np.zeros((8, 7, 10)), io.StringIO())
    bad = np.zeros((8, 8, 10))
    bad[0, 0, 0] = np.nan
    with pytest.raises(ValueError):
        logic_case.write(bad, io.StringIO())


@pytest.mark.parametrize("name", ["logic_params_tt.txt", "model_params_tt.txt"])
def test_committed_case_holds_every_pulse_row(name):
    text = (ROOT / "tests" / "cases" / name).read_text()
    entries = [line.split() for line in text.splitlines() if line and not line.startswith("#")]
    length = int(next(float(e[2]) for e in entries if e[0] == "pulse_len"))
    assert sum(1 for e in entries if e[0] == "pulse") == 64 * length


def need_icarus():
    """The Icarus tests fail, never skip, on a machine without it."""
    missing = [tool for tool in ("iverilog", "vvp") if shutil.which(tool) is None]
    if missing:
        pytest.fail(f"{' and '.join(missing)} not found: the Icarus tests need Icarus Verilog "
                    "(CI installs it in .ci/run)", pytrace=False)


def test_reset_test_counts_an_output_left_without_reset(tmp_path):
    need_icarus()
    assert logic.reset_test(ROOT, tmp_path) == 0

    # the gearbox word without its reset value stays unknown until the first clk125 edge after reset
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "logic", copy / "logic")
    shutil.copytree(ROOT / "model", copy / "model")
    gearbox = copy / "logic" / "rx_gearbox.sv"
    text = gearbox.read_text()
    assert "      word <= '0;\n" in text
    gearbox.write_text(text.replace("      word <= '0;\n", "", 1))
    run = tmp_path / "run"
    run.mkdir()
    assert logic.reset_test(copy, run) == 128


def test_trace_reader_refuses_a_foreign_file(tmp_path):
    import logic_plot
    good = tmp_path / "trace.txt"
    good.write_text(" ".join(logic_plot.COLUMNS) + "\n0.0 0 0 4 0 0 0 0 0 0 0\n2.0 1 0 4 0 0 0 0 1 -1 1\n")
    trace = logic_plot.read_trace(good)
    assert trace["trim1"].tolist() == [0.0, -1.0]
    assert trace["mode"].tolist() == [0.0, 1.0]
    bad = tmp_path / "bad.txt"
    bad.write_text("time mode\n0 0\n")
    with pytest.raises(ValueError):
        logic_plot.read_trace(bad)


def test_ramp_reader_takes_its_own_columns(tmp_path):
    import logic_plot
    good = tmp_path / "ramp.txt"
    good.write_text(" ".join(logic_plot.RAMP_COLUMNS) + "\n200.0 -39.55 -0.0004 431.2\n400.0 -39.0 -0.0009 430.0\n")
    ramp = logic_plot.read_ramp(good)
    assert ramp["margin_mv"].tolist() == [431.2, 430.0]
    with pytest.raises(ValueError):
        logic_plot.read_trace(good)
    short = tmp_path / "short.txt"
    short.write_text(" ".join(logic_plot.RAMP_COLUMNS) + "\n200.0 -39.55 -0.0004\n1 2 3 4\n")
    with pytest.raises(ValueError):
        logic_plot.read_ramp(short)


SSLMS_TESTBENCH = """
`timescale 1ns/1ps
module sslms_tb;
  logic clk = 0, rst_n = 0, load = 0, adapt = 0;
  logic [127:0] word = '0;
  logic [1:0] err = '0;
  logic signed [6:0] tap1, tap2, tap3, dlev;
  logic [5:0] probe_level;
  logic [11:0] probe_score;
  logic [1:0] sampled;

  rx_sslms dut (.clk, .rst_n, .word, .err, .slot(6'd10), .load, .tap1_start(7'sd0), .tap2_start(7'sd0),
                .tap3_start(7'sd0), .dlev_start(7'sd%(dlev)d), .adapt, .majority(6'd4), .probe_load(1'b0),
                .probe(1'b0), .probe_sum(1'b0), .tap1, .tap2, .tap3, .dlev, .probe_level, .probe_score, .sampled);

  always #4 clk = ~clk;

  initial begin
    #10 rst_n = 1;
    @(negedge clk) load = 1;
    @(negedge clk) load = 0;
    adapt = 1;
    // d(k) at the slot, d(k-1) one below it; e as given
    for (int i = 0; i < 16; i++) begin
      @(negedge clk);
      word = '0;
      word[10] = %(d)d;
      word[74] = %(d)d;
      word[9] = 1;
      word[73] = 1;
      err = {2{1'b%(e)d}};
    end
    @(negedge clk);
    $display("dlev = %%0d", dlev);
    $display("tap1 = %%0d", tap1);
    $finish;
  end
endmodule
"""


def _run_with_sslms(tmp_path, name, text):
    import subprocess
    need_icarus()
    bench = tmp_path / f"{name}_tb.sv"
    bench.write_text(text)
    image = tmp_path / f"{name}.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(bench), str(ROOT / "logic" / "rx_sslms.sv")],
                   check=True, capture_output=True)
    run = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True)
    return logic.parse_figures(run.stdout)


def _sslms(tmp_path, d, e, dlev):
    return _run_with_sslms(tmp_path, "sslms", SSLMS_TESTBENCH % {"d": d, "e": e, "dlev": dlev})


def test_sslms_ignores_samples_against_the_threshold_sign(tmp_path):
    # d(k) = -1 under a positive threshold: 32 samples with e = 0 must move nothing (review R3)
    figures = _sslms(tmp_path, d=0, e=0, dlev=20)
    assert figures == {"dlev": 20.0, "tap1": 0.0}


def test_sslms_steps_once_per_majority(tmp_path):
    # d(k) = +1, e = 1 and d(k-1) = +1: 32 samples at a majority of 4 give 8 steps up
    figures = _sslms(tmp_path, d=1, e=1, dlev=20)
    assert figures["dlev"] == 28.0
    assert figures["tap1"] == 8.0
    # e = 0 moves dLev down and h1 the other way
    figures = _sslms(tmp_path, d=1, e=0, dlev=20)
    assert figures["dlev"] == 12.0
    assert figures["tap1"] == -8.0


PROBE_TESTBENCH = """
`timescale 1ns/1ps
module probe_tb;
  logic clk = 0, rst_n = 0, load = 0, probe_load = 0, probe = 0, probe_sum = 0;
  logic [127:0] word = '0;
  logic [1:0] err = '0;
  logic signed [6:0] tap1, tap2, tap3, dlev;
  logic [5:0] probe_level;
  logic [11:0] probe_score;
  logic [1:0] sampled;

  rx_sslms dut (.clk, .rst_n, .word, .err, .slot(6'd10), .load, .tap1_start(7'sd0), .tap2_start(7'sd0),
                .tap3_start(7'sd0), .dlev_start(7'sd20), .adapt(1'b0), .majority(6'd4), .probe_load,
                .probe, .probe_sum, .tap1, .tap2, .tap3, .dlev, .probe_level, .probe_score, .sampled);

  always #4 clk = ~clk;

  // one clocked cycle of two samples at the slot: d(k) as given, e as given
  task automatic samples(input logic d, input logic [1:0] e);
    @(negedge clk);
    word = '0;
    word[10] = d;
    word[74] = d;
    err = e;
    @(posedge clk);
    #1;
  endtask

  initial begin
    #10 rst_n = 1;
    @(negedge clk) load = 1;
    @(negedge clk) load = 0;
    probe_load = 1;
    @(negedge clk) probe_load = 0;
    probe = 1;
    // against the threshold's sign: nothing moves
    repeat (%(against)d) samples(1'b0, 2'b00);
    $display("level_against = %%0d", probe_level);
    // a cycle with a one under the threshold: one code down, whatever the other sample
    repeat (%(low)d) samples(1'b1, 2'b01);
    $display("level_low = %%0d", probe_level);
    // two ones above it a cycle: one code up for every 15 of them
    repeat (%(high)d) samples(1'b1, 2'b11);
    $display("level_high = %%0d", probe_level);
    // the score sums the level of every cycle that probe_sum is asserted in
    probe_sum = 1;
    repeat (4) samples(1'b0, 2'b00);
    @(negedge clk);
    probe = 0;
    probe_sum = 0;
    @(negedge clk);
    $display("score = %%0d", probe_score);
    $finish;
  end
endmodule
"""


def _probe(tmp_path, against=8, low=6, high=24):
    return _run_with_sslms(tmp_path, "probe", PROBE_TESTBENCH % {"against": against, "low": low, "high": high})


def test_probe_walks_from_dlev_to_a_low_quantile(tmp_path):
    # from dLev 20: 6 cycles with a low one take it to 14, and 24 cycles of 48 ones above
    # it climb 3 codes (one each time the count of ones above reaches 15, so every 8 cycles)
    figures = _probe(tmp_path)
    assert figures["level_against"] == 20
    assert figures["level_low"] == 14
    assert figures["level_high"] == 17
    assert figures["score"] == 4 * 17


def test_probe_stops_at_zero(tmp_path):
    figures = _probe(tmp_path, low=30, high=0)
    assert figures["level_low"] == 0


def test_missing_icarus_fails_rather_than_skips(monkeypatch):
    monkeypatch.setattr(shutil, "which", lambda tool: None)
    with pytest.raises(pytest.fail.Exception, match="iverilog and vvp not found"):
        need_icarus()


def test_trip_misses_reads_each_slicer_against_its_own_trip():
    figures = {"code_trim0": -14.0, "trip_code_l1_0": -14.706, "code_trim1": 9.0, "trip_code_l1_1": 7.8,
               "code_trime": 29.0, "trip_code_error": 19.048}
    misses = logic.trip_misses(figures)
    assert misses["l1_0"] == pytest.approx(0.706)
    assert misses["l1_1"] == pytest.approx(1.2)
    assert misses["error"] == pytest.approx(9.952)
    # a kept code of the wrong sign is far off
    figures["code_trim0"] = 14.0
    assert logic.trip_misses(figures)["l1_0"] == pytest.approx(28.706)


def test_trip_misses_refuses_a_missing_trip():
    with pytest.raises(logic.BenchError):
        logic.trip_misses({"code_trim0": 1.0, "code_trim1": 1.0, "code_trime": 1.0,
                           "trip_code_l1_0": 1.0, "trip_code_l1_1": 1.0})


OFFSET_CAL_TESTBENCH = """
`timescale 1ns/1ps
module offset_cal_tb;
  localparam int SEEN = %(seen)d;
  logic clk = 0, rst_n = 0, start = 0, run = 0;
  logic [5:0] ones;
  logic signed [6:0] trim;
  logic done, fail;
  int held = 0, decision, cycles = 0;

  rx_offset_cal dut (.clk, .rst_n, .start, .run, .ones, .seen(6'(SEEN)), .trim, .done, .fail);

  // a slicer whose trip, in hundredths of a code, moves by memory towards its last decision
  always_comb begin
    decision = %(trip)d - 100 * int'(trim) + %(memory)d * held > 0 ? 1 : -1;
    ones = decision > 0 ? 6'(SEEN) : 6'd0;
  end

  always @(posedge clk) held <= decision;
  always #4 clk = ~clk;

  initial begin
    #10 rst_n = 1;
    @(negedge clk) start = 1;
    @(negedge clk) start = 0;
    run = 1;
    while (!done && cycles < 20000) begin
      @(negedge clk);
      cycles++;
    end
    $display("trim = %%0d", trim);
    $display("fail = %%0d", fail);
    $display("cycles = %%0d", cycles);
    $finish;
  end
endmodule
"""


def offset_search(trip, memory, dither=64):
    """The trim search rule on a slicer that leans by memory towards its last majority."""
    code, held, last, codes, majorities = 0, 1 if trip > 0 else -1, None, [], 0
    while True:
        high = trip - code + memory * held > 0
        majorities += 1
        if codes or (last is not None and high != last):
            codes.append(code)
        if len(codes) == dither:
            return (sum(codes) + dither // 2) >> 6, False, majorities
        if code == (63 if high else -63):
            return code, True, majorities
        last, held = high, 1 if high else -1
        code += 1 if high else -1


def _offset_cal(tmp_path, trip, memory, seen):
    import subprocess
    need_icarus()
    bench = tmp_path / "offset_cal_tb.sv"
    bench.write_text(OFFSET_CAL_TESTBENCH % {"trip": round(trip * 100), "memory": round(memory * 100),
                                             "seen": seen})
    image = tmp_path / "offset_cal.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(bench), str(ROOT / "logic" / "rx_offset_cal.sv")],
                   check=True, capture_output=True)
    run = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True)
    return logic.parse_figures(run.stdout)


def test_offset_search_rounds_the_mean_half_up():
    # a trip just off zero either way dithers between two codes with a mean of exactly a half
    assert offset_search(0.3, 0)[0] == 1
    assert offset_search(-0.3, 0)[0] == 0
    # a memory of 9.8 codes either way still keeps a code next to the trip
    assert abs(offset_search(-14.71, 9.8)[0] + 14.71) < 1
    assert abs(offset_search(14.71, 9.8)[0] - 14.71) < 1


@pytest.mark.parametrize("trip, memory, seen", [(0.3, 0, 32), (-0.3, 0, 32), (5.43, 2.7, 32), (-14.71, 9.8, 32),
                                                (19.05, 9.5, 2), (62.0, 0, 32), (70.0, 0, 32), (-70.0, 0, 2)])
def test_offset_cal_keeps_the_rule_s_code(tmp_path, trip, memory, seen):
    kept, failed, majorities = offset_search(trip, memory)
    figures = _offset_cal(tmp_path, trip, memory, seen)
    assert figures["trim"] == kept
    assert figures["fail"] == (1 if failed else 0)
    # 8 cycles to settle and 32 decisions a step
    assert figures["cycles"] == majorities * (8 + 32 // seen)
    if not failed:
        assert abs(kept - trip) <= 1
