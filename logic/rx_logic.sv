// Receiver logic top: gearbox, training sequencer, loops, PRBS and registers
module rx_logic (
    input  logic         clk250,
    input  logic         clk125,
    input  logic         rst_n,
    input  logic [63:0]  rx_data,
    input  logic         rx_err,
    input  logic [4:0]   reg_addr,
    input  logic [31:0]  reg_wdata,
    input  logic         reg_write,
    output logic [31:0]  reg_rdata,
    output logic [2:0]   ctle1_code,
    output logic [2:0]   ctle2_code,
    output logic [6:0]   tap1,
    output logic [6:0]   tap2,
    output logic [6:0]   tap3,
    output logic [6:0]   dlev,
    output logic [6:0]   trim0,
    output logic [6:0]   trim1,
    output logic [6:0]   trime,
    output logic         mute,
    output logic [127:0] rx_word,
    output logic [127:0] prbs_word,
    output logic [2:0]   mode,
    output logic [3:0]   status,
    output logic         cal_fail,
    output logic         prbs_locked
);

  function automatic logic [6:0] to_code(input logic signed [6:0] value);
    return value < 0 ? {1'b1, 6'(-value)} : {1'b0, value[5:0]};
  endfunction

  function automatic logic signed [6:0] from_code(input logic [6:0] code);
    return code[6] ? -$signed({1'b0, code[5:0]}) : $signed({1'b0, code[5:0]});
  endfunction

  // gearbox
  logic [1:0] word_err;

  rx_gearbox gearbox (
      .clk250, .clk125, .rst_n, .rx_data, .rx_err,
      .word(rx_word), .err(word_err)
  );

  // registers
  logic        start, prbs31, prbs_clear;
  logic [27:0] start_taps;
  logic [5:0]  start_ctle;
  logic [15:0] timeout_reset, timeout_offset, timeout_ctle, timeout_dfe, timeout_mission;
  logic [5:0]  majority_training, majority_mission;
  logic [31:0] prbs_errors, prbs_words;
  logic [5:0]  slot;

  rx_regs regs (
      .clk(clk125), .rst_n,
      .addr(reg_addr), .wdata(reg_wdata), .write(reg_write), .rdata(reg_rdata),
      .status_word({17'b0, prbs_locked, slot, cal_fail, status, mode}),
      .codes0({5'b0, tap3, tap2, tap1, ctle2_code, ctle1_code}),
      .codes1({4'b0, trime, trim1, trim0, dlev}),
      .prbs_errors, .prbs_words,
      .start, .prbs31, .prbs_clear, .start_taps, .start_ctle,
      .timeout_reset, .timeout_offset, .timeout_ctle, .timeout_dfe, .timeout_mission,
      .majority_training, .majority_mission
  );

  // offset trims
  logic signed [6:0] trim_value [3];
  logic [2:0]        trim_done, trim_fail;
  logic              trim_start, trim_run;
  logic [5:0]        even_ones, odd_ones;

  always_comb begin
    even_ones = '0;
    odd_ones  = '0;
    for (int i = 0; i < 32; i++) begin
      even_ones = even_ones + {5'b0, rx_word[2 * i]};
      odd_ones  = odd_ones + {5'b0, rx_word[2 * i + 1]};
    end
  end

  rx_offset_cal trim_l1_0 (
      .clk(clk125), .rst_n, .start(trim_start), .run(trim_run),
      .ones(even_ones), .seen(6'd32),
      .trim(trim_value[0]), .done(trim_done[0]), .fail(trim_fail[0])
  );

  rx_offset_cal trim_l1_1 (
      .clk(clk125), .rst_n, .start(trim_start), .run(trim_run),
      .ones(odd_ones), .seen(6'd32),
      .trim(trim_value[1]), .done(trim_done[1]), .fail(trim_fail[1])
  );

  // The error latch reads the summer output that L1 0's trim moves, so its search
  // starts once L1 0 holds its kept code.
  rx_offset_cal trim_error (
      .clk(clk125), .rst_n, .start(trim_start), .run(trim_run && trim_done[0]),
      .ones({5'b0, word_err[0]} + {5'b0, word_err[1]}), .seen(6'd2),
      .trim(trim_value[2]), .done(trim_done[2]), .fail(trim_fail[2])
  );

  // loops
  logic signed [6:0] tap1_value, tap2_value, tap3_value, dlev_value;
  logic              lms_load, lms_load_zero, lms_adapt, lms_mission;
  logic              probe_load, probe, probe_sum, dlev_zero, dlev_probe;
  logic [5:0]        probe_level;
  logic [11:0]       probe_score;
  logic [1:0]        sampled;

  rx_sslms sslms (
      .clk(clk125), .rst_n, .word(rx_word), .err(word_err), .slot,
      .load(lms_load),
      .tap1_start(lms_load_zero ? 7'sd0 : from_code(start_taps[6:0])),
      .tap2_start(lms_load_zero ? 7'sd0 : from_code(start_taps[13:7])),
      .tap3_start(lms_load_zero ? 7'sd0 : from_code(start_taps[20:14])),
      .dlev_start(lms_load_zero ? 7'sd0 : from_code(start_taps[27:21])),
      .adapt(lms_adapt),
      .majority(lms_mission ? majority_mission : majority_training),
      .probe_load, .probe, .probe_sum,
      .tap1(tap1_value), .tap2(tap2_value), .tap3(tap3_value), .dlev(dlev_value),
      .probe_level, .probe_score, .sampled
  );

  // sequencer
  rx_train train (
      .clk(clk125), .rst_n, .start,
      .timeout_reset, .timeout_offset, .timeout_ctle, .timeout_dfe, .timeout_mission,
      .ctle1_start(start_ctle[2:0]), .ctle2_start(start_ctle[5:3]),
      .trim_done, .trim_fail, .word(rx_word), .err(word_err),
      .tap1(tap1_value), .dlev(dlev_value), .probe_score, .sampled,
      .mode, .status, .cal_fail, .slot,
      .ctle1(ctle1_code), .ctle2(ctle2_code), .mute,
      .trim_start, .trim_run, .lms_load, .lms_load_zero, .lms_adapt, .lms_mission,
      .probe_load, .probe, .probe_sum, .dlev_zero, .dlev_probe
  );

  // PRBS
  prbs_gen generator (
      .clk(clk125), .rst_n, .enable(1'b1), .prbs31, .word(prbs_word)
  );

  prbs_chk prbs_check (
      .clk(clk125), .rst_n, .enable(1'b1), .prbs31, .clear(prbs_clear),
      .word(rx_word), .locked(prbs_locked), .errors(prbs_errors), .words(prbs_words)
  );

  // codes to the lane
  logic signed [6:0] dlev_out;

  assign dlev_out = dlev_zero ? 7'sd0 : dlev_probe ? $signed({1'b0, probe_level}) : dlev_value;

  assign tap1  = to_code(tap1_value);
  assign tap2  = to_code(tap2_value);
  assign tap3  = to_code(tap3_value);
  assign dlev  = to_code(dlev_out);
  assign trim0 = to_code(trim_value[0]);
  assign trim1 = to_code(trim_value[1]);
  assign trime = to_code(trim_value[2]);

endmodule
