// Offset trim search of one slicer under mute. From code 0, each step takes the
// majority of 32 decisions and moves the trim one code against it. The first
// step whose majority differs from the one before is the flip. The search goes
// on by the same rule until DITHER majorities have been taken, counting the
// flip's own, and keeps the mean of their codes rounded half up, so a memory of
// the last run that is alike both ways cancels. A step that would pass +-63
// raises fail.
module rx_offset_cal #(
    parameter int SETTLE = 8,
    parameter int DITHER = 64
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

  // DITHER must be a power of two, so the mean is a shift
  localparam int SHIFT = $clog2(DITHER);
  localparam int SUM_BITS = 7 + SHIFT;

  typedef enum logic [1:0] {IDLE, SETTLING, COUNTING, FINISHED} state_t;

  state_t      state;
  logic [3:0]  wait_count;
  logic [6:0]  ones_total, seen_total;
  logic        first, last_high, dithering;
  logic [SHIFT-1:0] taken;
  logic signed [SUM_BITS-1:0] code_sum;
  logic [6:0]  ones_next, seen_next;
  logic        high, flip, counted, last;
  logic signed [SUM_BITS-1:0] sum_next;
  /* verilator lint_off UNUSEDSIGNAL */
  logic signed [SUM_BITS-1:0] rounded;
  /* verilator lint_on UNUSEDSIGNAL */

  assign ones_next = ones_total + {1'b0, ones};
  assign seen_next = seen_total + {1'b0, seen};
  assign high      = ones_next > 7'd16;
  assign flip      = !first && !dithering && high != last_high;
  assign counted   = dithering || flip;
  assign last      = counted && taken == SHIFT'(DITHER - 1);
  assign sum_next  = SUM_BITS'(trim) + (dithering ? code_sum : SUM_BITS'(0));
  assign rounded   = sum_next + SUM_BITS'(DITHER / 2);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= IDLE;
      wait_count <= '0;
      ones_total <= '0;
      seen_total <= '0;
      first      <= 1'b1;
      last_high  <= 1'b0;
      dithering  <= 1'b0;
      taken      <= '0;
      code_sum   <= '0;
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
      dithering  <= 1'b0;
      taken      <= '0;
      code_sum   <= '0;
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
            if (counted) begin
              dithering <= 1'b1;
              taken     <= taken + SHIFT'(1);
              code_sum  <= sum_next;
            end
            if (last) begin
              state <= FINISHED;
              done  <= 1'b1;
              // the top bits of the rounded sum are its arithmetic shift by SHIFT
              trim  <= rounded[SHIFT+:7];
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
