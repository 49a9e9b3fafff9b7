// Channel with CTLE1 and CTLE2: x(k) = ctle_limit * tanh(ctle_gain * p_scale * sum_j pulse[pair][j] * a(k + pulse_pre - j) / ctle_limit)
module rxm_channel
  import rxm_pkg::*;
(
    input  logic        clk250,
    input  logic [63:0] bits,
    input  logic        idle,
    input  logic [2:0]  ctle1,
    input  logic [2:0]  ctle2,
    input  real         p_scale,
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
  logic [63:0] recent = '0;
  logic [63:0] older = '0;

  function automatic void build(input int pair);
    int  base;
    real level, rate, sign_value;
    base      = pair * pulse_len;
    groups    = (pulse_len + 7) / 8;
    has_slope = 0;
    for (int k = 0; k < pulse_len; k++) if (pulse_slope[base + k] != 0.0) has_slope = 1;
    for (int g = 0; g < 16; g++)
      for (int pattern = 0; pattern < 256; pattern++) begin
        level = 0.0;
        rate  = 0.0;
        for (int b = 0; b < 8; b++) begin
          if (g * 8 + b < pulse_len) begin
            sign_value = pattern[b] ? 1.0 : -1.0;
            level += sign_value * pulse[base + g * 8 + b];
            rate  += sign_value * pulse_slope[base + g * 8 + b];
          end
        end
        level_sum[g][pattern] = level;
        slope_sum[g][pattern] = rate;
      end
    pair_built = pair;
  endfunction

  function automatic logic [7:0] group(input int g);
    return g < 8 ? 8'(recent >> (8 * g)) : 8'(older >> (8 * (g - 8)));
  endfunction

  always_ff @(posedge clk250) begin
    int  pair;
    real level, rate, limited;
    pair = int'({ctle1, ctle2});
    if (pair != pair_built) build(pair);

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
      limited  = ctle_output(ctle_gain * p_scale * level) / ctle_limit;
      x[i]     <= idle ? 0.0 : ctle_limit * limited;
      slope[i] <= idle ? 0.0 : ctle_gain * p_scale * rate * (1.0 - limited * limited);
      sent[i]  <= recent[pulse_pre];
    end
  end

endmodule
