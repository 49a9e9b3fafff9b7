#!/usr/bin/env python3
"""Self-checking bench of the receiver logic around the real-number model, and its reset test."""
import argparse
import os
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "logic_params_tt.txt"
MODEL_CASE = ROOT / "tests" / "cases" / "model_params_tt.txt"
MODEL_MAIN = "model/rx_model_main.cpp"
DESIGN_FAILED = 3

# Slicers that remember their last run: each trip moves 10 mV at the summer input towards the
# decision it has been holding, about the error latch's late stop in the offset bench. The
# offsets put the true trips at -14.7, +7.8 and +19.0 codes.
MEMORY_CASE = ["memory 0 0.010", "memory 1 0.010", "memory 2 0.010",
               "offset 0 -0.0150", "offset 1 0.0080", "offset 2 0.0200"]
SLICERS = (("l1_0", "trim0"), ("l1_1", "trim1"), ("error", "trime"))

# Third review, U7: on the model bench's own tt parameters, training cold and at 25 C must
# end on a pair whose inner eye is at least this, in mV at the summer output.
CTLE_SEARCH_EYE_MV = 260
CTLE_SEARCH_TEMPERATURES = {"cold": -40, "warm": 25}
CTLE_SEARCH_SEEDS = range(1, 9)

# Icarus reset test: every input driven from time zero, reset held for 8 clk125 cycles, every
# output bit sampled at each clk125 edge from 2 cycles after power-up to 400 cycles
RESET_SETTLE_CYCLES = 2
RESET_TESTBENCH = """\
`timescale 1ps/1ps
module rx_logic_reset_tb;
  localparam int SETTLE_CYCLES = %(settle)d;
  localparam int RUN_CYCLES = 400;
  localparam int WIDTH = 32 + 3 + 3 + 7 * 7 + 1 + 128 + 128 + 3 + 4 + 1 + 1;

  logic clk250 = 1'b0, clk125 = 1'b0, rst_n = 1'b0;
  logic [63:0] rx_data = '0;
  logic rx_err = 1'b0;
  logic [4:0] reg_addr = '0;
  logic [31:0] reg_wdata = '0;
  logic reg_write = 1'b0;
  wire [31:0] reg_rdata;
  wire [2:0] ctle1_code, ctle2_code;
  wire [6:0] tap1, tap2, tap3, dlev, trim0, trim1, trime;
  wire mute, cal_fail, prbs_locked;
  wire [127:0] rx_word, prbs_word;
  wire [2:0] mode;
  wire [3:0] status;

  rx_logic dut (.*);

  always #2000 clk250 = ~clk250;
  always @(posedge clk250) clk125 <= ~clk125;

  wire [WIDTH-1:0] outputs = {reg_rdata, ctle1_code, ctle2_code, tap1, tap2, tap3, dlev, trim0, trim1,
                              trime, mute, rx_word, prbs_word, mode, status, cal_fail, prbs_locked};
  logic [WIDTH-1:0] unknown = '0;
  int seed = 7;

  always @(posedge clk250) begin
    rx_data <= {$random(seed), $random(seed)};
    rx_err  <= $random(seed);
  end

  initial begin
    int count;
    repeat (SETTLE_CYCLES) @(posedge clk125);
    #1;
    for (int cycle = 0; cycle < RUN_CYCLES; cycle++) begin
      if (cycle == 8) rst_n = 1'b1;
      for (int i = 0; i < WIDTH; i++) if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown[i] = 1'b1;
      @(posedge clk125);
      #1;
    end
    count = 0;
    for (int i = 0; i < WIDTH; i++) if (unknown[i]) count++;
    $display("reset_unknowns = %%0d", count);
    $finish;
  end
endmodule
"""


class BenchError(RuntimeError):
    """A case that cannot run."""


def parse_figures(text):
    """`name = value` lines into a dict of floats; any other line is ignored."""
    figures = {}
    for line in text.splitlines():
        parts = line.split(" = ")
        if len(parts) != 2 or not parts[0].strip() or " " in parts[0].strip():
            continue
        try:
            figures[parts[0].strip()] = float(parts[1])
        except ValueError:
            raise BenchError(f"figure {parts[0].strip()} is not a number: {parts[1]!r}") from None
    return figures


def need(figures, *names):
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"missing figures: {', '.join(missing)}")
    return [figures[name] for name in names]


def within(a, b, tolerance):
    return abs(a - b) <= tolerance


def sources(root):
    logic = sorted((root / "logic").glob("*.sv"))
    model = sorted((root / "model").glob("*.sv"))
    model = [p for p in model if p.name == "rxm_pkg.sv"] + [p for p in model if p.name != "rxm_pkg.sv"]
    if not logic or not model:
        raise BenchError("no logic or model sources")
    return logic, model


def build_model(root, directory):
    logic, model = sources(root)
    out = directory / "model"
    command = ["verilator", "--cc", "--exe", "--build", "-j", "2", "-O3", "--x-assign", "fast",
               "--x-initial", "fast", "-Wno-fatal", "--top-module", "rx_model", "-Mdir", str(out),
               "-o", "rx_model_sim", "-CFLAGS", "-O2"]
    command += [str(p) for p in model + logic] + [str(root / MODEL_MAIN)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError("model build failed:\n" + result.stdout[-2000:] + result.stderr[-2000:])
    return out / "rx_model_sim"


def reset_test(root, directory):
    logic, _ = sources(root)
    testbench = directory / "rx_logic_reset_tb.sv"
    testbench.write_text(RESET_TESTBENCH % {"settle": RESET_SETTLE_CYCLES})
    image = directory / "rx_logic_reset_tb.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(testbench)] + [str(p) for p in logic],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError("Icarus could not compile the logic:\n" + compiled.stderr[-2000:])
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    if run.returncode != 0:
        raise BenchError("Icarus run failed:\n" + run.stderr[-2000:])
    (unknowns,) = need(parse_figures(run.stdout), "reset_unknowns")
    return int(unknowns)


class Runner:
    def __init__(self, model, directory, params):
        self.model = model
        self.directory = directory
        self.params = params
        self.failures = []
        self.checks = 0

    def run(self, name, *arguments, params=None):
        """One model run; a design failure comes back as None, anything else that fails raises."""
        command = [str(self.model), f"+params={params or self.params}"] + list(arguments)
        result = subprocess.run(command, capture_output=True, text=True, cwd=self.directory)
        (self.directory / f"{name}.log").write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
        if result.returncode == DESIGN_FAILED:
            return None
        if result.returncode != 0:
            raise BenchError(f"case {name} cannot run (exit {result.returncode}): {result.stderr.strip()[-500:]}")
        return parse_figures(result.stdout)

    def check(self, name, ok, detail=""):
        self.checks += 1
        print(f"{'pass' if ok else 'FAIL'}  {name}  {detail}")
        if not ok:
            self.failures.append(name)

    def case(self, name, figures, **expected):
        if figures is None:
            self.check(name, False, "the model stopped: the design failed this scenario")
            return None
        for key, value in expected.items():
            (got,) = need(figures, key)
            self.check(f"{name}.{key}", got == value, f"{got:g} (want {value:g})")
        return figures


def trip_misses(figures):
    """How far each slicer's kept trim lies from its true trip, in codes, by slicer."""
    misses = {}
    for slicer, trim in SLICERS:
        kept, trip = need(figures, f"code_{trim}", f"trip_code_{slicer}")
        misses[slicer] = abs(kept - trip)
    return misses


def derived_case(directory, name, lines):
    """The parameter case with some entries replaced; a later line wins in the model's reader."""
    path = directory / f"{name}.txt"
    path.write_text(CASE.read_text() + "".join(f"{line}\n" for line in lines))
    return path


def bench(runner, directory):
    run, case, check = runner.run, runner.case, runner.check

    # training from reset to MISSION and the PRBS31 window
    trained = case("train", run("train", "+seed=1", "+scenario=train"), mode=4, status=0, cal_fail=0)
    if trained:
        errors, bits, training, found, true, margin = need(
            trained, "prbs31_errors", "prbs31_bits", "training_us", "error_slot", "true_slot", "margin_mv")
        check("train.prbs31_errors", errors == 0, f"{errors:g}")
        check("train.prbs31_bits", bits >= 1e6, f"{bits:g}")
        check("train.training_us", training <= 200, f"{training:g} us")
        check("train.slot", found == true, f"found {found:g}, true {true:g}")
        check("train.margin", margin > 0, f"{margin:g} mV")

    # slicer offsets beyond the trim range, either sign
    for name, line in (("offset_l1_0", "offset 0 0.09"), ("offset_error", "offset 2 -0.30")):
        params = derived_case(directory, name, [line])
        case(name, run(name, "+seed=1", "+scenario=timeout", params=params),
             mode=5, status=6, cal_fail=1, reached_mission=0)

    # calibration sees through the slicers' memory of their last run
    params = derived_case(directory, "memory", MEMORY_CASE)
    figures = case("memory", run("memory", "+seed=1", "+scenario=offset", params=params),
                   mode=2, status=0, cal_fail=0)
    if figures:
        for slicer, miss in trip_misses(figures).items():
            check(f"memory.{slicer}", miss <= 2, f"kept trim {miss:.2f} codes from the true trip")

    # a start request in every mode goes through RESET and trains again
    for mode in range(6):
        case(f"start_{mode}", run(f"start_{mode}", "+seed=1", "+scenario=start", f"+start_mode={mode}"),
             reached_mode=1, mode_after_start=0, final_mode=4)

    # a time-out in every step ends in FROZEN with its status
    for name, argument, status in (("reset", "+timeout_reset=8", 1), ("offset", "+timeout_offset=100", 2),
                                   ("ctle", "+timeout_ctle=100", 3), ("dfe", "+timeout_dfe=100", 4)):
        case(f"timeout_{name}", run(f"timeout_{name}", "+seed=1", "+scenario=timeout", argument),
             mode=5, status=status, cal_fail=0, reached_mission=0)
    for seed in (1, 2):
        case(f"timeout_mission_{seed}", run(f"timeout_mission_{seed}", f"+seed={seed}", "+scenario=timeout",
                                            "+idle_in_mission=1"),
             mode=5, status=5, cal_fail=0)

    # the checker counts planted errors exactly
    for planted in (1, 7):
        case(f"prbs_planted_{planted}", run(f"prbs_planted_{planted}", "+seed=1", "+scenario=prbs",
                                             f"+planted={planted}"),
             errors_before=0, counted=planted, locked=1)

    # review R3: a run of zeros moves nothing, and dLev converges from 0 and from full scale
    zeros = case("r3_zeros", run("r3_zeros", "+seed=1", "+scenario=zeros"), mode=4)
    if zeros:
        for code in ("tap1", "tap2", "tap3", "dlev", "ctle1", "ctle2"):
            (moved,) = need(zeros, f"moved_{code}")
            check(f"r3_zeros.{code}", moved == 0, f"moved {moved:g}")
    for start in (0, 63):
        figures = case(f"r3_dlev_{start}", run(f"r3_dlev_{start}", "+seed=1", "+scenario=train",
                                               f"+start_taps=0,0,0,{start}"), mode=4)
        if figures:
            dlev, cursor = need(figures, "mean_code_dlev", "main_cursor_code")
            check(f"r3_dlev_{start}.converged", within(dlev, cursor, 2), f"dLev {dlev:g}, main cursor {cursor:.2f}")

    # review R1: taps from zero and from full scale end at the same codes
    ends = {}
    for start in ("0,0,0,0", "63,63,63,0"):
        figures = case(f"r1_taps_{start.split(',')[0]}", run(f"r1_taps_{start.split(',')[0]}", "+seed=1",
                                                             "+scenario=train", f"+start_taps={start}"), mode=4)
        if figures:
            ends[start] = need(figures, "mean_code_ctle1", "mean_code_ctle2", "mean_code_tap1", "mean_code_tap2",
                               "mean_code_tap3", "mean_code_dlev")
    if len(ends) == 2:
        zero, full = ends.values()
        for index, code in enumerate(("ctle1", "ctle2", "tap1", "tap2", "tap3", "dlev")):
            check(f"r1.{code}", within(zero[index], full[index], 2), f"{zero[index]:g} and {full[index]:g}")

    # third review U7: the CTLE search ranks the pairs by their eye, cold as well
    if not MODEL_CASE.is_file():
        raise BenchError(f"no parameter case {MODEL_CASE}")
    for label, temperature in CTLE_SEARCH_TEMPERATURES.items():
        for seed in CTLE_SEARCH_SEEDS:
            name = f"ctle_search_{label}_{seed}"
            figures = case(name, run(name, f"+seed={seed}", "+scenario=train", f"+temp_c={temperature}",
                                     params=MODEL_CASE), mode=4, status=0, prbs31_errors=0)
            if figures:
                eye, ctle1, ctle2 = need(figures, "inner_eye_mv", "code_ctle1", "code_ctle2")
                check(f"{name}.inner_eye", eye >= CTLE_SEARCH_EYE_MV,
                      f"{eye:g} mV on CTLE {ctle1:g} and {ctle2:g}")

    # review R7: divider power-up state from the seed
    for seed in (2, 3, 4, 5):
        figures = case(f"r7_seed_{seed}", run(f"r7_seed_{seed}", f"+seed={seed}", "+scenario=train"),
                       mode=4, prbs31_errors=0)
        if figures:
            found, true = need(figures, "error_slot", "true_slot")
            check(f"r7_seed_{seed}.slot", found == true, f"found {found:g}, true {true:g}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "logic" / "bench")))
    parser.add_argument("--reset-only", action="store_true")
    args = parser.parse_args()
    directory = pathlib.Path(args.dir).resolve()
    directory.mkdir(parents=True, exist_ok=True)
    try:
        unknowns = reset_test(ROOT, directory)
        if not args.reset_only:
            if not CASE.is_file():
                raise BenchError(f"no parameter case {CASE}")
            runner = Runner(build_model(ROOT, directory), directory, CASE)
            bench(runner, directory)
            print(f"checks = {runner.checks}")
            print(f"failures = {len(runner.failures)}")
        print(f"reset_unknowns = {unknowns}")
    except (BenchError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
