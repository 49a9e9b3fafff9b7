// Bench transmitter: PRBS31, PRBS7, idle (zero difference) or all zeros, 64 UI a word
module rxm_transmitter (
    input  logic        clk250,
    input  logic [1:0]  pattern,
    output logic [63:0] bits,
    output logic        idle
);

  logic [30:0] prbs31_state = '1;
  logic [6:0]  prbs7_state = '1;

  always_ff @(posedge clk250) begin
    logic [30:0] state31;
    logic [6:0]  state7;
    logic        bit31, bit7;
    state31 = prbs31_state;
    state7  = prbs7_state;
    for (int i = 0; i < 64; i++) begin
      bit31   = state31[30] ^ state31[27];
      bit7    = state7[6] ^ state7[5];
      state31 = {state31[29:0], bit31};
      state7  = {state7[5:0], bit7};
      case (pattern)
        2'd0:    bits[i] <= bit31;
        2'd1:    bits[i] <= bit7;
        default: bits[i] <= 1'b0;
      endcase
    end
    prbs31_state <= state31;
    prbs7_state  <= state7;
    idle         <= pattern == 2'd2;
  end

endmodule
