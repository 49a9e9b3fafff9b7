// Offset trim search of one slicer under mute. From code 0, each step takes the
// majority of 32 decisions and moves the trim one code against it. The search
// stops at the first step whose majority differs from the one before and keeps
// that later code. A trim that would pass +-63 raises fail.
module rx_offset_cal #(
    parameter int SETTLE = 8
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              start,
    input  logic              run,
    input  logic [5:0]        ones,
    input  logic [5:0]        seen,
    output logic signed [6:0] trim,
    output logic              done,
    output logic              fail
);

  typedef enum logic [1:0] {IDLE, SETTLING, COUNTING, FINISHED} state_t;

  state_t      state;
  logic [3:0]  wait_count;
  logic [6:0]  ones_total, seen_total;
  logic        first, last_high;
  logic [6:0]  ones_next, seen_next;
  logic        high;

  assign ones_next = ones_total + {1'b0, ones};
  assign seen_next = seen_total + {1'b0, seen};
  assign high      = ones_next > 7'd16;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= IDLE;
      wait_count <= '0;
      ones_total <= '0;
      seen_total <= '0;
      first      <= 1'b1;
      last_high  <= 1'b0;
      trim       <= '0;
      done       <= 1'b0;
      fail       <= 1'b0;
    end else if (start) begin
      state      <= SETTLING;
      wait_count <= '0;
      ones_total <= '0;
      seen_total <= '0;
      first      <= 1'b1;
      last_high  <= 1'b0;
      trim       <= '0;
      done       <= 1'b0;
      fail       <= 1'b0;
    end else if (run) begin
      case (state)
        SETTLING: begin
          wait_count <= wait_count + 4'd1;
          if (wait_count == 4'(SETTLE - 1)) begin
            state      <= COUNTING;
            ones_total <= '0;
            seen_total <= '0;
          end
        end

        COUNTING: begin
          ones_total <= ones_next;
          seen_total <= seen_next;
          if (seen_next >= 7'd32) begin
            wait_count <= '0;
            last_high  <= high;
            first      <= 1'b0;
            if (!first && high != last_high) begin
              state <= FINISHED;
              done  <= 1'b1;
            end else if (high && trim == 7'sd63 || !high && trim == -7'sd63) begin
              state <= FINISHED;
              done  <= 1'b1;
              fail  <= 1'b1;
            end else begin
              state <= SETTLING;
              trim  <= high ? trim + 7'sd1 : trim - 7'sd1;
            end
          end
        end

        default: ;
      endcase
    end
  end

endmodule
