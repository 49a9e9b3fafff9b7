// Channel with CTLE1 and CTLE2: x(k) = L * tanh(g * p_scale * sum_j pulse[pair][j] * a(k + pulse_pre - j) / L)
module rxm_channel
  import rxm_pkg::*;
(
    input  logic        clk250,
    input  logic [63:0] bits,
    input  logic        idle,
    input  logic [2:0]  ctle1,
    input  logic [2:0]  ctle2,
    input  real         p_scale,
    input  real         cold_share,
    input  real         hot_share,
    input  real         front_gain,
    input  real         front_limit,
    output real         x [64],
    output real         slope [64],
    output logic [63:0] sent
);

  // sums of pulse and slope over every pattern of 8 bits in each group of 8 cursors,
  // rebuilt when the CTLE pair changes
  real         level_sum [16][256];
  real         slope_sum [16][256];
  int          groups;
  bit          has_slope;
  int          pair_built = -1;
  real         cold_built = 0.0;
  real         hot_built = 0.0;
  logic [63:0] recent = '0;
  logic [63:0] older = '0;

  function automatic void build(input int pair);
    int  base;
    real level, rate, sign_value;
    real row [MAX_LEN];
    real row_slope [MAX_LEN];
    base      = pair * pulse_len;
    groups    = (pulse_len + 7) / 8;
    has_slope = 0;

    // the rows at this temperature, between the corner's and the cold or hot ones
    for (int k = 0; k < pulse_len; k++) begin
      row[k] = pulse[base + k] + cold_share * (pulse_cold[base + k] - pulse[base + k])
               + hot_share * (pulse_hot[base + k] - pulse[base + k]);
      row_slope[k] = pulse_slope[base + k] + cold_share * (pulse_slope_cold[base + k] - pulse_slope[base + k])
                     + hot_share * (pulse_slope_hot[base + k] - pulse_slope[base + k]);
      if (row_slope[k] != 0.0) has_slope = 1;
    end
    for (int g = 0; g < 16; g++)
      for (int pattern = 0; pattern < 256; pattern++) begin
        level = 0.0;
        rate  = 0.0;
        for (int b = 0; b < 8; b++) begin
          if (g * 8 + b < pulse_len) begin
            sign_value = pattern[b] ? 1.0 : -1.0;
            level += sign_value * row[g * 8 + b];
            rate  += sign_value * row_slope[g * 8 + b];
          end
        end
        level_sum[g][pattern] = level;
        slope_sum[g][pattern] = rate;
      end
    pair_built = pair;
    cold_built = cold_share;
    hot_built  = hot_share;
  endfunction

  function automatic logic [7:0] group(input int g);
    return g < 8 ? 8'(recent >> (8 * g)) : 8'(older >> (8 * (g - 8)));
  endfunction

  always_ff @(posedge clk250) begin
    int  pair;
    real level, rate, limited;
    pair = int'({ctle1, ctle2});
    if (pair != pair_built || cold_share != cold_built || hot_share != hot_built) build(pair);

    // {older, recent}[j] is the bit sent j UI before the newest, which is pulse_pre UI
    // ahead of k. Two 64-bit halves keep the shifts and group reads cheap.
    for (int i = 0; i < 64; i++) begin
      older  = {older[62:0], recent[63]};
      recent = {recent[62:0], bits[i]};
      level = 0.0;
      rate  = 0.0;
      for (int g = 0; g < groups; g++) level += level_sum[g][group(g)];
      if (has_slope)
        for (int g = 0; g < groups; g++) rate += slope_sum[g][group(g)];

      // Phase 1 samples phase1_delay_s after its ideal instant, half a clock period after
      // phase 0, because the buffered clock's duty cycle is not exactly 50%.
      if (i % 2 == 1) level += phase1_delay_s * rate;
      limited  = ctle_output(front_gain * p_scale * level, front_limit) / front_limit;
      x[i]     <= idle ? 0.0 : front_limit * limited;
      slope[i] <= idle ? 0.0 : front_gain * p_scale * rate * (1.0 - limited * limited);
      sent[i]  <= recent[pulse_pre];
    end
  end

endmodule
