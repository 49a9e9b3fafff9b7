// Deserialiser: decisions into 64-bit words at the word boundary the dividers powered up in
module rxm_deser (
    input  logic        clk250,
    input  logic [63:0] decisions,
    input  logic [5:0]  boundary,
    input  logic        flip,
    input  logic [5:0]  flip_bit,
    output logic [63:0] rx_data
);

  logic [63:0]  previous = '0;
  logic [127:0] both;

  assign both = {decisions, previous};

  always_ff @(posedge clk250) begin
    previous <= decisions;
    rx_data  <= both[7'(boundary) +: 64] ^ (flip ? 64'd1 << flip_bit : 64'd0);
  end

endmodule
