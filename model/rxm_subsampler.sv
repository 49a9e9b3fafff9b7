// Error subsampler: one error decision a word, at the slot set by the dividers' power-up state
module rxm_subsampler (
    input  logic        clk250,
    input  logic [63:0] errors,
    input  logic [5:0]  boundary,
    input  logic [5:0]  slot,
    output logic        rx_err
);

  logic [63:0]  previous = '0;
  logic [127:0] both;

  assign both = {errors, previous};

  always_ff @(posedge clk250) begin
    previous <= errors;
    rx_err   <= both[7'(boundary) + 7'(slot)];
  end

endmodule
