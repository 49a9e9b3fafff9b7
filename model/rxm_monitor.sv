// Eye and slope statistics over a window, and the model's assertions
module rxm_monitor
  import rxm_pkg::*;
(
    input  logic        clk250,
    input  real         clean [64],
    input  real         rate [64],
    input  logic [63:0] sent,
    input  logic        clear,
    input  logic        check,
    input  logic        mission,
    input  logic [6:0]  dlev,
    output real         one_min [2],
    output real         zero_max [2],
    output real         slope_square_sum,
    output longint      samples,
    output logic        failed
);

  initial failed = 1'b0;

  // sent bits trail the summer values by one word
  logic [63:0] sent_late;
  real         one_low [2];
  real         zero_high [2];

  always_comb begin
    for (int p = 0; p < 2; p++) begin
      one_min[p]  = one_low[p];
      zero_max[p] = zero_high[p];
    end
  end

  always_ff @(posedge clk250) begin
    sent_late <= sent;
    if (clear) begin
      one_low          <= '{1.0e9, 1.0e9};
      zero_high        <= '{-1.0e9, -1.0e9};
      slope_square_sum <= 0.0;
      samples          <= 0;
    end else begin
      real low [2];
      real high [2];
      real square;
      low    = one_low;
      high   = zero_high;
      square = slope_square_sum;
      for (int i = 0; i < 64; i++) begin
        if (sent_late[i]) low[i % 2] = clean[i] < low[i % 2] ? clean[i] : low[i % 2];
        else high[i % 2] = clean[i] > high[i % 2] ? clean[i] : high[i % 2];
        square += rate[i] * rate[i];
      end
      one_low          <= low;
      zero_high        <= high;
      slope_square_sum <= square;
      samples          <= samples + 64;
    end

    // assertions
    if (check && mission && one_min[0] < 1.0e8 && zero_max[0] > -1.0e8 &&
        (one_min[0] - zero_max[0] <= 0.0 || one_min[1] - zero_max[1] <= 0.0)) begin
      $display("assertion: inner eye closed in MISSION (%0.2f mV, %0.2f mV)",
               1e3 * (one_min[0] - zero_max[0]), 1e3 * (one_min[1] - zero_max[1]));
      failed <= 1'b1;
    end
    if (check && mission && !dlev[6] && dlev[5:0] > 6'd56) begin
      $display("assertion: dLev code %0d above 90%% of full scale in MISSION", dlev[5:0]);
      failed <= 1'b1;
    end
  end

endmodule
