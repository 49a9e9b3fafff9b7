// Real-number lane around the real logic
module rx_model
  import rxm_pkg::*;
(
    input  logic         clk250,
    input  logic         clk125,
    input  logic         rst_n,
    input  logic [4:0]   reg_addr,
    input  logic [31:0]  reg_wdata,
    input  logic         reg_write,
    output logic [31:0]  reg_rdata,
    input  logic [1:0]   pattern,
    input  real          temp_c,
    input  real          vcc_delta,
    input  logic [63:0]  seed,
    input  logic         load_seed,
    input  logic [5:0]   boundary,
    input  logic [5:0]   true_slot,
    input  logic         force_codes,
    input  logic         quiet,
    input  logic [55:0]  forced,
    input  logic         flip,
    input  logic [5:0]   flip_bit,
    input  logic         monitor_clear,
    input  logic         monitor_check,
    output logic [2:0]   mode,
    output logic [3:0]   status,
    output logic         cal_fail,
    output logic         prbs_locked,
    output logic [55:0]  codes,
    output logic         mute,
    output real          one_min [2],
    output real          zero_max [2],
    output real          slope_square_sum,
    output longint       samples,
    output real          gain_now,
    output real          noise_rms,
    output real          jitter_rms,
    output real          main_cursor_code,
    output real          corner_temp,
    output real          corner_supply,
    output real          trip_code [3],
    output logic         failed
);

  initial begin
    string path;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "no +params=FILE");
    if (load(path) != 0) $fatal(1, "parameter file %s cannot be used", path);
  end

  logic [2:0] ctle1, ctle2;

  // temperature and supply
  real dt, p_scale, g_scale, trim_scale, main_slope, dlev_scale;
  real cold_share, hot_share, front_gain, front_limit, main_pulse;
  real offset_v [3];
  real tap_scale [4];
  int  main_index;

  always_comb begin
    dt         = temp_c - corner_temp_c;
    p_scale    = 1.0 + pulse_tc * dt + pulse_vc * vcc_delta;
    g_scale    = 1.0 + gain_tc * dt + gain_vc * vcc_delta;
    trim_scale = 1.0 + trim_tc * dt;
    tap_scale[0] = 0.0;
    for (int i = 1; i < 4; i++) tap_scale[i] = 1.0 + tap_tc[i] * dt + tap_vc[i] * vcc_delta;
    dlev_scale = 1.0 + dlev_tc * dt + dlev_vc * vcc_delta;
    for (int i = 0; i < 3; i++) offset_v[i] = offset[i] + offset_tc[i] * dt;
    for (int i = 0; i < 3; i++) trip_code[i] = offset_v[i] / (trim_lsb[i] * trim_scale);
    temperature_weights(temp_c, cold_share, hot_share);
    front_gain  = ctle_gain + cold_share * (ctle_gain_cold - ctle_gain) + hot_share * (ctle_gain_hot - ctle_gain);
    front_limit = ctle_limit + cold_share * (ctle_limit_cold - ctle_limit) + hot_share * (ctle_limit_hot - ctle_limit);
    gain_now   = g_scale * summer_gain;
    noise_rms  = noise_v;
    corner_temp = corner_temp_c;
    corner_supply = corner_vcc;
    jitter_rms = jitter_s;
    main_index = int'({ctle1, ctle2}) * pulse_len + pulse_pre;
    main_pulse = pulse[main_index] + cold_share * (pulse_cold[main_index] - pulse[main_index])
                 + hot_share * (pulse_hot[main_index] - pulse[main_index]);
    main_cursor_code = summer_output(ctle_output(front_gain * p_scale * main_pulse, front_limit), main_slope)
                       / (summer_gain * dlev_lsb);
  end

  // logic
  logic [63:0]  rx_data;
  logic         rx_err;
  logic [2:0]   ctle1_logic, ctle2_logic;
  logic [6:0]   tap1_logic, tap2_logic, tap3_logic, dlev_logic, trim0_logic, trim1_logic, trime_logic;
  logic         mute_logic;
  logic [127:0] rx_word, prbs_word;

  rx_logic logic_top (
      .clk250, .clk125, .rst_n, .rx_data, .rx_err,
      .reg_addr, .reg_wdata, .reg_write, .reg_rdata,
      .ctle1_code(ctle1_logic), .ctle2_code(ctle2_logic),
      .tap1(tap1_logic), .tap2(tap2_logic), .tap3(tap3_logic), .dlev(dlev_logic),
      .trim0(trim0_logic), .trim1(trim1_logic), .trime(trime_logic),
      .mute(mute_logic), .rx_word, .prbs_word, .mode, .status, .cal_fail, .prbs_locked
  );

  // codes into the lane: the logic's, or the eye scenario's own
  logic [55:0] logic_codes;
  logic [6:0]  tap1, tap2, tap3, dlev, trim0, trim1, trime;

  assign logic_codes = {trime_logic, trim1_logic, trim0_logic, dlev_logic, tap3_logic, tap2_logic,
                        tap1_logic, ctle2_logic, ctle1_logic, 1'b0};
  assign codes = force_codes ? forced : logic_codes;
  assign {trime, trim1, trim0, dlev, tap3, tap2, tap1, ctle2, ctle1} = codes[55:1];
  assign mute = !force_codes && mute_logic;

  // data path
  logic [63:0] sent_bits, sent, decisions, errors;
  logic        idle;
  real         x [64];
  real         slope [64];
  real         noise [64];
  real         jitter [64];
  real         tap_v [4];
  real         dlev_v;
  real         trim_v [3];
  real         clean [64];
  real         rate [64];

  rxm_transmitter transmitter (.clk250, .pattern, .bits(sent_bits), .idle);

  rxm_channel channel (
      .clk250, .bits(sent_bits), .idle, .ctle1, .ctle2, .p_scale, .cold_share, .hot_share, .front_gain,
      .front_limit, .x, .slope, .sent
  );

  rxm_noise noise_source (.clk250, .seed, .load_seed, .noise, .jitter);

  rxm_dac dac (
      .tap1, .tap2, .tap3, .dlev, .trim0, .trim1, .trime, .tap_scale, .dlev_scale, .trim_scale, .tap_v, .dlev_v,
      .trim_v
  );

  rxm_dfe dfe (
      .clk250, .x, .slope, .noise, .jitter, .mute, .quiet, .g_scale, .tap_v, .dlev_v, .trim_v, .offset_v,
      .decisions, .errors, .clean, .rate
  );

  rxm_deser deser (.clk250, .decisions, .boundary, .flip, .flip_bit, .rx_data);

  rxm_subsampler subsampler (.clk250, .errors, .boundary, .slot(true_slot), .rx_err);

  rxm_monitor monitor (
      .clk250, .clean, .rate, .sent, .clear(monitor_clear), .check(monitor_check),
      .mission(mode == 3'd4), .dlev, .one_min, .zero_max, .slope_square_sum, .samples, .failed
  );

  // nothing unknown may reach the logic or the lane
  always_ff @(posedge clk250) begin
    if ($isunknown(rx_data) || $isunknown(rx_err))
      $display("assertion: unknown bit from the data path into the logic");
    if (rst_n && $isunknown(codes))
      $display("assertion: unknown code from the logic");
  end

endmodule
