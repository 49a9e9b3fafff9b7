// PRBS7 or PRBS31 checker. It locks on the received bits themselves (two clean
// non-zero words predicted from the word before), then runs its own generator
// from that state, so every wrong bit counts exactly once. More than 32 wrong
// bits in one word drop the lock and it synchronises again.
module prbs_chk (
    input  logic         clk,
    input  logic         rst_n,
    input  logic         enable,
    input  logic         prbs31,
    input  logic         clear,
    input  logic [127:0] word,
    output logic         locked,
    output logic [31:0]  errors,
    output logic [31:0]  words
);

  logic [30:0]  history;
  logic [158:0] from_word, from_self;
  logic [127:0] expected;
  logic [7:0]   wrong;
  logic [1:0]   clean_words;

  // received history
  always_comb begin
    from_word = {word, history};
    for (int i = 0; i < 128; i++) begin
      if (prbs31) from_word[31 + i] = from_word[i] ^ from_word[i + 3];
      else        from_word[31 + i] = from_word[24 + i] ^ from_word[25 + i];
    end
  end

  // own generator
  always_comb begin
    from_self = {128'b0, history};
    for (int i = 0; i < 128; i++) begin
      if (prbs31) from_self[31 + i] = from_self[i] ^ from_self[i + 3];
      else        from_self[31 + i] = from_self[24 + i] ^ from_self[25 + i];
    end
  end

  assign expected = locked ? from_self[158:31] : from_word[158:31];

  always_comb begin
    wrong = '0;
    for (int i = 0; i < 128; i++) wrong = wrong + {7'b0, word[i] ^ expected[i]};
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      history     <= '0;
      locked      <= 1'b0;
      clean_words <= '0;
      errors      <= '0;
      words       <= '0;
    end else if (clear) begin
      history     <= word[127:97];
      locked      <= 1'b0;
      clean_words <= '0;
      errors      <= '0;
      words       <= '0;
    end else if (enable) begin
      if (locked) begin
        history <= expected[127:97];
        words   <= words + 32'd1;
        errors  <= (errors > 32'hFFFF_FF00) ? '1 : errors + {24'b0, wrong};
        if (wrong > 8'd32) begin
          locked      <= 1'b0;
          clean_words <= '0;
        end
      end else begin
        history <= word[127:97];
        if (wrong == 8'd0 && word != '0) begin
          if (clean_words == 2'd1) locked <= 1'b1;
          clean_words <= clean_words + 2'd1;
        end else begin
          clean_words <= '0;
        end
      end
    end
  end

endmodule
