// Summer with h1 to h3, data latches L1 0 and L1 1, and the phase-0 error latch
module rxm_dfe
  import rxm_pkg::*;
(
    input  logic        clk250,
    input  real         x [64],
    input  real         slope [64],
    input  real         noise [64],
    input  real         jitter [64],
    input  logic        mute,
    input  real         tap_v [4],
    input  real         dlev_v,
    input  real         trim_v [3],
    input  real         offset_v [3],
    output logic [63:0] decisions,
    output logic [63:0] errors,
    output real         clean [64],
    output real         rate [64]
);

  logic [2:0] past = '0;

  // d(k-1), d(k-2), d(k-3) as +1 or -1
  function automatic real level(input logic value);
    return value ? 1.0 : -1.0;
  endfunction

  always_ff @(posedge clk250) begin
    logic [2:0] d;
    real        input_v, feedback, u, u_clean, slicer;
    int         phase;
    d = past;
    for (int i = 0; i < 64; i++) begin
      phase    = i % 2;
      input_v  = mute ? 0.0 : x[i];
      feedback = tap_v[1] * level(d[0]) + tap_v[2] * level(d[1]) + tap_v[3] * level(d[2]);
      u_clean  = input_v - feedback;
      u        = u_clean + noise[i] + (mute ? 0.0 : jitter[i] * slope[i]);

      slicer       = u + offset_v[phase] - trim_v[phase];
      decisions[i] <= slicer > 0.0;
      if (phase == 0) errors[i] <= u + offset_v[2] - trim_v[2] - dlev_v > 0.0;
      else            errors[i] <= 1'b0;

      // Noiseless slicer input, referred to the summer input. The monitor applies the
      // summer's tanh to the extremes only, which is exact because tanh is monotonic.
      clean[i] <= u_clean + offset_v[phase] - trim_v[phase];
      rate[i]  <= mute ? 0.0 : slope[i];
      d = {d[1:0], slicer > 0.0};
    end
    past <= d;
  end

endmodule
