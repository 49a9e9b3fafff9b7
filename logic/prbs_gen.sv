// PRBS7 (x^7 + x^6 + 1) or PRBS31 (x^31 + x^28 + 1), 128 bits a cycle, bit 0 first
module prbs_gen (
    input  logic         clk,
    input  logic         rst_n,
    input  logic         enable,
    input  logic         prbs31,
    output logic [127:0] word
);

  logic [30:0] state;
  logic [158:0] chain;

  always_comb begin
    chain = {128'b0, state};
    for (int i = 0; i < 128; i++) begin
      if (prbs31) chain[31 + i] = chain[i] ^ chain[i + 3];
      else        chain[31 + i] = chain[24 + i] ^ chain[25 + i];
    end
  end

  // any non-zero seed works for both lengths
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= '1;
      word  <= '0;
    end else if (enable) begin
      state <= chain[158:128];
      word  <= chain[158:31];
    end
  end

endmodule
