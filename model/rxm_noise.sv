// Seeded Gaussian noise at the summer input (V) and clock jitter (s), one of each a UI
module rxm_noise
  import rxm_pkg::*;
(
    input  logic        clk250,
    input  logic [63:0] seed,
    input  logic        load_seed,
    output real         noise [64],
    output real         jitter [64]
);

  logic [63:0] state = 64'h9e37_79b9_7f4a_7c15;

  // xorshift64* for uniforms in (0, 1], Marsaglia's polar method for pairs of normals
  function automatic real uniform(ref logic [63:0] s);
    logic [63:0] product;
    s = s ^ (s >> 12);
    s = s ^ (s << 25);
    s = s ^ (s >> 27);
    product = s * 64'h2545_f491_4f6c_dd1d;
    return (real'(product >> 11) + 1.0) / 9007199254740992.0;
  endfunction

  function automatic void normal_pair(ref logic [63:0] s, output real first, output real second);
    real a, b, square;
    do begin
      a = 2.0 * uniform(s) - 1.0;
      b = 2.0 * uniform(s) - 1.0;
      square = a * a + b * b;
    end while (square >= 1.0 || square == 0.0);
    square = $sqrt(-2.0 * $ln(square) / square);
    first  = a * square;
    second = b * square;
  endfunction

  always_ff @(posedge clk250) begin
    logic [63:0] s;
    real first, second;
    s = load_seed ? (seed ^ 64'h9e37_79b9_7f4a_7c15) | 64'd1 : state;
    // without jitter both normals of a pair go to the noise, which halves the cost
    if (jitter_s == 0.0) begin
      for (int i = 0; i < 64; i += 2) begin
        normal_pair(s, first, second);
        noise[i]      <= noise_v * first;
        noise[i + 1]  <= noise_v * second;
        jitter[i]     <= 0.0;
        jitter[i + 1] <= 0.0;
      end
    end else begin
      for (int i = 0; i < 64; i++) begin
        normal_pair(s, first, second);
        noise[i]  <= noise_v * first;
        jitter[i] <= jitter_s * second;
      end
    end
    state <= s;
  end

endmodule
