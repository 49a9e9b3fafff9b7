// Control and status registers on clk125 (map in doc/logic.md)
module rx_regs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [4:0]  addr,
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [31:0] wdata,
    /* verilator lint_on UNUSEDSIGNAL */
    input  logic        write,
    output logic [31:0] rdata,
    input  logic [31:0] status_word,
    input  logic [31:0] codes0,
    input  logic [31:0] codes1,
    input  logic [31:0] prbs_errors,
    input  logic [31:0] prbs_words,
    output logic        start,
    output logic        prbs31,
    output logic        prbs_clear,
    output logic [27:0] start_taps,
    output logic [5:0]  start_ctle,
    output logic [15:0] timeout_reset,
    output logic [15:0] timeout_offset,
    output logic [15:0] timeout_ctle,
    output logic [15:0] timeout_dfe,
    output logic [15:0] timeout_mission,
    output logic [5:0]  majority_training,
    output logic [5:0]  majority_mission
);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      start             <= 1'b0;
      prbs31            <= 1'b1;
      prbs_clear        <= 1'b0;
      start_taps        <= '0;
      start_ctle        <= 6'o40;
      timeout_reset     <= 16'd64;
      timeout_offset    <= 16'd4500;
      timeout_ctle      <= 16'd7500;
      timeout_dfe       <= 16'd5000;
      timeout_mission   <= 16'd1250;
      majority_training <= 6'd4;
      majority_mission  <= 6'd16;
    end else begin
      start      <= 1'b0;
      prbs_clear <= 1'b0;
      if (write) begin
        case (addr)
          5'd0: begin
            start      <= wdata[0];
            prbs31     <= wdata[1];
            prbs_clear <= wdata[2];
          end
          5'd4:  start_taps      <= wdata[27:0];
          5'd5:  start_ctle      <= wdata[5:0];
          5'd6:  timeout_reset   <= wdata[15:0];
          5'd7:  timeout_offset  <= wdata[15:0];
          5'd8:  timeout_ctle    <= wdata[15:0];
          5'd9:  timeout_dfe     <= wdata[15:0];
          5'd10: timeout_mission <= wdata[15:0];
          5'd11: begin
            majority_training <= wdata[5:0];
            majority_mission  <= wdata[11:6];
          end
          default: ;
        endcase
      end
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rdata <= '0;
    end else begin
      case (addr)
        5'd0:    rdata <= {30'b0, prbs31, 1'b0};
        5'd1:    rdata <= status_word;
        5'd2:    rdata <= codes0;
        5'd3:    rdata <= codes1;
        5'd4:    rdata <= {4'b0, start_taps};
        5'd5:    rdata <= {26'b0, start_ctle};
        5'd6:    rdata <= {16'b0, timeout_reset};
        5'd7:    rdata <= {16'b0, timeout_offset};
        5'd8:    rdata <= {16'b0, timeout_ctle};
        5'd9:    rdata <= {16'b0, timeout_dfe};
        5'd10:   rdata <= {16'b0, timeout_mission};
        5'd11:   rdata <= {20'b0, majority_mission, majority_training};
        5'd12:   rdata <= prbs_errors;
        5'd13:   rdata <= prbs_words;
        default: rdata <= '0;
      endcase
    end
  end

endmodule
