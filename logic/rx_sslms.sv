// Data-filtered sign-sign LMS for h1 to h3 and the error threshold. Each
// clk125 word carries two error samples at the error slot. A sample counts only
// when its own decision has the threshold's sign. It then votes sign(e) for dLev
// and sign(e) * sign(d(k-i)) for tap i. After `majority` counted samples each
// code moves one LSB towards its vote, and stays on a tie. For the CTLE search a
// probe walks a second threshold down from dLev to a low quantile of the ones,
// with the taps held, and sums its level as an estimate of the inner eye.
module rx_sslms #(
    parameter int PROBE_CLIMB = 15
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic [127:0]      word,
    input  logic [1:0]        err,
    input  logic [5:0]        slot,
    input  logic              load,
    input  logic signed [6:0] tap1_start,
    input  logic signed [6:0] tap2_start,
    input  logic signed [6:0] tap3_start,
    input  logic signed [6:0] dlev_start,
    input  logic              adapt,
    input  logic [5:0]        majority,
    input  logic              probe_load,
    input  logic              probe,
    input  logic              probe_sum,
    output logic signed [6:0] tap1,
    output logic signed [6:0] tap2,
    output logic signed [6:0] tap3,
    output logic signed [6:0] dlev,
    output logic [5:0]        probe_level,
    output logic [11:0]       probe_score,
    output logic [1:0]        sampled
);

  logic [2:0]   history;
  logic [130:0] bits;
  logic [1:0]   use_sample, e, d1, d2, d3;
  logic         polarity;

  // bits[i + 3] is word[i], and the three below it end the last word
  assign bits     = {word, history};
  assign polarity = ~dlev[6];

  always_comb begin
    for (int j = 0; j < 2; j++) begin
      use_sample[j] = bits[8'(slot) + 8'(64 * j) + 8'd3] == polarity;
      e[j]  = err[j];
      d1[j] = bits[8'(slot) + 8'(64 * j) + 8'd2];
      d2[j] = bits[8'(slot) + 8'(64 * j) + 8'd1];
      d3[j] = bits[8'(slot) + 8'(64 * j)];
    end
  end

  // votes of this word
  logic signed [2:0] vote_dlev, vote_tap1, vote_tap2, vote_tap3;
  logic [1:0]        counted;

  function automatic logic signed [2:0] vote(input logic [1:0] used, input logic [1:0] agree);
    logic signed [2:0] sum;
    sum = '0;
    for (int j = 0; j < 2; j++)
      if (used[j]) sum = agree[j] ? sum + 3'sd1 : sum - 3'sd1;
    return sum;
  endfunction

  always_comb begin
    counted   = {1'b0, use_sample[0]} + {1'b0, use_sample[1]};
    vote_dlev = vote(use_sample, e);
    vote_tap1 = vote(use_sample, ~(e ^ d1));
    vote_tap2 = vote(use_sample, ~(e ^ d2));
    vote_tap3 = vote(use_sample, ~(e ^ d3));
  end

  function automatic logic signed [6:0] step(input logic signed [6:0] code, input logic signed [7:0] votes,
                                            input logic signed [6:0] lowest);
    if (votes > 0 && code != 7'sd63) return code + 7'sd1;
    if (votes < 0 && code > lowest)  return code - 7'sd1;
    return code;
  endfunction

  logic [6:0]        samples;
  logic signed [7:0] sum_dlev, sum_tap1, sum_tap2, sum_tap3;
  logic [6:0]        samples_next;
  logic signed [7:0] next_dlev, next_tap1, next_tap2, next_tap3;

  assign samples_next = samples + {5'b0, counted};
  assign next_dlev    = sum_dlev + 8'(vote_dlev);
  assign next_tap1    = sum_tap1 + 8'(vote_tap1);
  assign next_tap2    = sum_tap2 + 8'(vote_tap2);
  assign next_tap3    = sum_tap3 + 8'(vote_tap3);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      history  <= '0;
      tap1     <= '0;
      tap2     <= '0;
      tap3     <= '0;
      dlev     <= '0;
      samples  <= '0;
      sum_dlev <= '0;
      sum_tap1 <= '0;
      sum_tap2 <= '0;
      sum_tap3 <= '0;
      sampled  <= '0;
    end else begin
      history <= word[127:125];
      sampled <= counted;
      if (load) begin
        tap1     <= tap1_start;
        tap2     <= tap2_start;
        tap3     <= tap3_start;
        dlev     <= dlev_start;
        samples  <= '0;
        sum_dlev <= '0;
        sum_tap1 <= '0;
        sum_tap2 <= '0;
        sum_tap3 <= '0;
      end else if (adapt) begin
        if (samples_next >= {1'b0, majority}) begin
          // dLev stays at 0 or above: below zero the data filter would turn to the
          // zeros and lock the threshold onto the negative level
          dlev     <= step(dlev, next_dlev, 7'sd0);
          tap1     <= step(tap1, next_tap1, -7'sd63);
          tap2     <= step(tap2, next_tap2, -7'sd63);
          tap3     <= step(tap3, next_tap3, -7'sd63);
          samples  <= '0;
          sum_dlev <= '0;
          sum_tap1 <= '0;
          sum_tap2 <= '0;
          sum_tap3 <= '0;
        end else begin
          samples  <= samples_next;
          sum_dlev <= next_dlev;
          sum_tap1 <= next_tap1;
          sum_tap2 <= next_tap2;
          sum_tap3 <= next_tap3;
        end
      end
    end
  end

  // Eye probe. A usable one under the probe threshold steps it down a code at once,
  // and PROBE_CLIMB usable ones above it step it up a code, so it settles where about
  // 1 / (PROBE_CLIMB + 1) of the ones fall under it. That level is in threshold codes,
  // the same volts for every CTLE pair, unlike a count relative to each pair's dLev.
  logic [6:0] probe_above;
  logic       probe_low;
  logic [1:0] probe_high;

  assign probe_low  = |(use_sample & ~e);
  assign probe_high = {1'b0, use_sample[0] & e[0]} + {1'b0, use_sample[1] & e[1]};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      probe_level <= '0;
      probe_above <= '0;
      probe_score <= '0;
    end else if (probe_load) begin
      probe_level <= dlev[6] ? '0 : dlev[5:0];
      probe_above <= '0;
      probe_score <= '0;
    end else if (probe) begin
      if (probe_low) begin
        if (probe_level != '0) probe_level <= probe_level - 6'd1;
        probe_above <= '0;
      end else if (probe_above + 7'(probe_high) >= 7'(PROBE_CLIMB)) begin
        if (probe_level != '1) probe_level <= probe_level + 6'd1;
        probe_above <= '0;
      end else begin
        probe_above <= probe_above + 7'(probe_high);
      end
      if (probe_sum) probe_score <= probe_score + 12'(probe_level);
    end
  end

endmodule
