// Two 64-bit words on clk250 into one 128-bit word on clk125
module rx_gearbox (
    input  logic         clk250,
    input  logic         clk125,
    input  logic         rst_n,
    input  logic [63:0]  rx_data,
    input  logic         rx_err,
    output logic [127:0] word,
    output logic [1:0]   err
);

  logic [63:0] data_late, data_early;
  logic        err_late, err_early;

  // clk125 rises with every other clk250 edge, so the pair below is always
  // two consecutive words, the earlier one in the low half
  always_ff @(posedge clk250 or negedge rst_n) begin
    if (!rst_n) begin
      data_late  <= '0;
      data_early <= '0;
      err_late   <= 1'b0;
      err_early  <= 1'b0;
    end else begin
      data_late  <= rx_data;
      data_early <= data_late;
      err_late   <= rx_err;
      err_early  <= err_late;
    end
  end

  always_ff @(posedge clk125 or negedge rst_n) begin
    if (!rst_n) begin
      word <= '0;
      err  <= '0;
    end else begin
      word <= {data_late, data_early};
      err  <= {err_late, err_early};
    end
  end

endmodule
