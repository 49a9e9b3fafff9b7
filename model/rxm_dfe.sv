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
    input  logic        quiet,
    input  real         g_scale,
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
  real        heat = 0.0;
  real        held [3] = '{0.0, 0.0, 0.0};

  // d(k-1), d(k-2), d(k-3) as +1 or -1
  function automatic real level(input logic value);
    return value ? 1.0 : -1.0;
  endfunction

  // A slicer's trip moves by the whole of memory[i] towards the decision it has been
  // holding, the sign of its decisions' low-pass over MEMORY_S (held). The shift does not
  // follow the low-pass itself, so noise near the trip cannot wear the stated memory down.
  function automatic real leaning(input int slicer, input real low_pass);
    return low_pass > 0.0 ? memory[slicer] : low_pass < 0.0 ? -memory[slicer] : 0.0;
  endfunction

  // Everything below is at the summer output. The main pair follows the static curve, and
  // the tap, trim and threshold currents add to its output linearly, as in the circuit.
  // The static curve holds the main pair's self-heating in full, which data sees only as a
  // slow share (summer_tail) that follows the output's low-pass (heat). h1 takes the share
  // that has settled at the sampling instant; the rest still carries the decision before.
  always_ff @(posedge clk250) begin
    logic [2:0] d;
    real        gain, input_v, main, feedback, s, s_clean, slicer, error, local_gain, h1, lean;
    int         phase;
    d    = past;
    gain = g_scale * summer_gain;
    for (int i = 0; i < 64; i++) begin
      phase    = i % 2;
      input_v  = mute ? 0.0 : x[i];
      main     = summer_output(input_v, local_gain);
      h1       = h1_share * level(d[0]) + (1.0 - h1_share) * level(d[1]);
      feedback = summer_gain * (tap_v[1] * h1 + tap_v[2] * level(d[1]) + tap_v[3] * level(d[2]));
      s_clean  = g_scale * ((1.0 - summer_tail) * main + summer_tail * heat) - feedback;
      heat    += tail_step * (main - heat);
      // Noise and jitter are millivolts against the curve's 10 mV steps, so they take the
      // curve's local slope instead of a second look-up.
      s        = s_clean;
      if (!quiet)
        s += g_scale * (1.0 - summer_tail) * local_gain * (noise[i] + (mute ? 0.0 : jitter[i] * slope[i]));

      lean         = leaning(phase, held[phase]);
      slicer       = s + gain * (offset_v[phase] - trim_v[phase] + lean);
      decisions[i] <= slicer > 0.0;
      held[phase] += memory_step * (level(slicer > 0.0) - held[phase]);
      if (phase == 0) begin
        error      = s + gain * (offset_v[2] - trim_v[2] + leaning(2, held[2])) - summer_gain * dlev_v;
        errors[i] <= error > 0.0;
        held[2]   += memory_step * (level(error > 0.0) - held[2]);
      end else begin
        errors[i] <= 1'b0;
      end

      clean[i] <= s_clean + gain * (offset_v[phase] - trim_v[phase] + lean);
      rate[i]  <= mute ? 0.0 : slope[i];
      d = {d[1:0], slicer > 0.0};
    end
    past <= d;
  end

endmodule
