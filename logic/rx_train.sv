// Training sequencer. After reset or a start request it runs RESET, OFFSET_CAL
// (trim searches under mute, the error latch's after L1 0's, then the error-slot
// search at zero threshold), CTLE_SEARCH, DFE_ADAPT and MISSION, where the loops
// track in the background. Every step has a time-out in clk125 cycles. A time-out
// or a failed calibration ends in FROZEN with its status, where every code and
// loop stops.
module rx_train #(
    parameter int RESET_CYCLES = 16,
    parameter int SETTLE       = 8,
    parameter int SLOT_CYCLES  = 128,
    parameter int CTLE_ADAPT   = 200,
    parameter int CTLE_LONGEST = 300,
    parameter int CTLE_PROBE   = 150,
    parameter int CTLE_SUM     = 64,
    parameter int DFE_CYCLES   = 2000,
    parameter int CTLE_PERIOD  = 4096,
    parameter int CTLE_BAND    = 24,
    parameter int QUIET_WINDOW = 64,
    parameter int QUIET_LIMIT  = 8
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              start,
    input  logic [15:0]       timeout_reset,
    input  logic [15:0]       timeout_offset,
    input  logic [15:0]       timeout_ctle,
    input  logic [15:0]       timeout_dfe,
    input  logic [15:0]       timeout_mission,
    input  logic [2:0]        ctle1_start,
    input  logic [2:0]        ctle2_start,
    input  logic [2:0]        trim_done,
    input  logic [2:0]        trim_fail,
    input  logic [127:0]      word,
    input  logic [1:0]        err,
    input  logic signed [6:0] tap1,
    input  logic signed [6:0] dlev,
    input  logic [11:0]       probe_score,
    input  logic [1:0]        sampled,
    output logic [2:0]        mode,
    output logic [3:0]        status,
    output logic              cal_fail,
    output logic [5:0]        slot,
    output logic [2:0]        ctle1,
    output logic [2:0]        ctle2,
    output logic              mute,
    output logic              trim_start,
    output logic              trim_run,
    output logic              lms_load,
    output logic              lms_load_zero,
    output logic              lms_adapt,
    output logic              lms_mission,
    output logic              probe_load,
    output logic              probe,
    output logic              probe_sum,
    output logic              dlev_zero,
    output logic              dlev_probe
);

  localparam logic [2:0] RESET = 3'd0, OFFSET_CAL = 3'd1, CTLE_SEARCH = 3'd2,
                         DFE_ADAPT = 3'd3, MISSION = 3'd4, FROZEN = 3'd5;

  localparam logic [3:0] ST_NONE = 4'd0, ST_TIMEOUT_RESET = 4'd1, ST_TIMEOUT_OFFSET = 4'd2,
                         ST_TIMEOUT_CTLE = 4'd3, ST_TIMEOUT_DFE = 4'd4, ST_SIGNAL_LOST = 4'd5,
                         ST_TRIM_RANGE = 4'd6, ST_NO_SLOT = 4'd7, ST_DLEV_RANGE = 4'd8,
                         ST_NO_CTLE = 4'd9;

  typedef enum logic [2:0] {TRIMMING, SLOT_SETTLE, SLOT_COUNT, CANDIDATE_SETTLE, CANDIDATE_ADAPT,
                            PROBING} phase_t;

  phase_t      phase;
  logic [15:0] step_count;
  logic [15:0] phase_count;
  logic [15:0] idle_count;
  logic [6:0]  window_count;
  logic [7:0]  window_samples;
  logic signed [6:0] dlev_trained;
  logic [12:0] background_count;

  // slot search
  logic [8:0]  agree [32];
  logic [4:0]  best_position;
  logic [8:0]  best_agree, second_agree;

  always_comb begin
    best_position = '0;
    best_agree    = '0;
    second_agree  = '0;
    for (int p = 0; p < 32; p++) begin
      if (agree[p] > best_agree) begin
        second_agree  = best_agree;
        best_agree    = agree[p];
        best_position = 5'(p);
      end else if (agree[p] > second_agree) begin
        second_agree = agree[p];
      end
    end
  end

  // CTLE candidates: CTLE1 swept at the start CTLE2, then CTLE2 at the best CTLE1
  logic [3:0]  candidate;
  logic [11:0] best_score, score;
  logic [2:0]  best_ctle1, best_ctle2;

  logic better;

  // A pair whose dLev ended at 0 or at full scale scores nothing, and the earlier
  // candidate wins a tie.
  assign score  = (dlev <= 7'sd0 || dlev == 7'sd63) ? '0 : probe_score;
  assign better = score > best_score;

  // The probe starts from dLev, so dLev must have settled first: a candidate adapts
  // until dLev has stepped both up and down since half of CTLE_ADAPT, and at most
  // CTLE_LONGEST cycles. A dLev still climbing after a CTLE change has not settled.
  logic signed [6:0] dlev_last;
  logic              dlev_rose, dlev_fell, settled;

  assign settled = dlev_rose && dlev_fell;

  logic timed_out;
  logic [15:0] timeout;

  always_comb begin
    case (mode)
      RESET:       timeout = timeout_reset;
      OFFSET_CAL:  timeout = timeout_offset;
      CTLE_SEARCH: timeout = timeout_ctle;
      DFE_ADAPT:   timeout = timeout_dfe;
      default:     timeout = '1;
    endcase
    timed_out = (mode <= DFE_ADAPT) && step_count >= timeout;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      mode             <= RESET;
      status           <= ST_NONE;
      cal_fail         <= 1'b0;
      phase            <= TRIMMING;
      step_count       <= '0;
      phase_count      <= '0;
      idle_count       <= '0;
      window_count     <= '0;
      window_samples   <= '0;
      dlev_trained     <= '0;
      background_count <= '0;
      slot             <= '0;
      ctle1            <= '0;
      ctle2            <= '0;
      candidate        <= '0;
      best_score       <= '0;
      best_ctle1       <= '0;
      best_ctle2       <= '0;
      dlev_last        <= '0;
      dlev_rose        <= 1'b0;
      dlev_fell        <= 1'b0;
      for (int p = 0; p < 32; p++) agree[p] <= '0;
    end else if (start) begin
      mode        <= RESET;
      status      <= ST_NONE;
      cal_fail    <= 1'b0;
      step_count  <= '0;
      phase_count <= '0;
    end else if (timed_out) begin
      mode   <= FROZEN;
      status <= mode == RESET      ? ST_TIMEOUT_RESET :
                mode == OFFSET_CAL ? ST_TIMEOUT_OFFSET :
                mode == CTLE_SEARCH ? ST_TIMEOUT_CTLE : ST_TIMEOUT_DFE;
    end else begin
      step_count  <= step_count + 16'd1;
      phase_count <= phase_count + 16'd1;

      case (mode)
        RESET: begin
          ctle1 <= ctle1_start;
          ctle2 <= ctle2_start;
          if (phase_count == 16'(RESET_CYCLES - 1)) begin
            mode        <= OFFSET_CAL;
            phase       <= TRIMMING;
            step_count  <= '0;
            phase_count <= '0;
          end
        end

        OFFSET_CAL: begin
          case (phase)
            TRIMMING: begin
              if (&trim_done || |trim_fail) begin
                phase_count <= '0;
                if (|trim_fail) begin
                  mode     <= FROZEN;
                  status   <= ST_TRIM_RANGE;
                  cal_fail <= 1'b1;
                end else begin
                  phase <= SLOT_SETTLE;
                end
              end
            end

            SLOT_SETTLE: begin
              for (int p = 0; p < 32; p++) agree[p] <= '0;
              if (phase_count == 16'(SETTLE - 1)) begin
                phase       <= SLOT_COUNT;
                phase_count <= '0;
              end
            end

            default: begin
              for (int p = 0; p < 32; p++)
                agree[p] <= agree[p] + 9'({1'b0, err[0] == word[2 * p]} + {1'b0, err[1] == word[64 + 2 * p]});
              if (phase_count == 16'(SLOT_CYCLES)) begin
                // the count of this last cycle is left out of the decision
                if (best_agree >= 9'(SLOT_CYCLES * 2 - SLOT_CYCLES / 8) &&
                    second_agree < 9'(SLOT_CYCLES * 3 / 2)) begin
                  slot        <= {best_position, 1'b0};
                  mode        <= CTLE_SEARCH;
                  phase       <= CANDIDATE_SETTLE;
                  candidate   <= '0;
                  best_score  <= '0;
                  ctle1       <= '0;
                  ctle2       <= ctle2_start;
                  step_count  <= '0;
                  phase_count <= '0;
                end else begin
                  mode     <= FROZEN;
                  status   <= ST_NO_SLOT;
                  cal_fail <= 1'b1;
                end
              end
            end
          endcase
        end

        CTLE_SEARCH: begin
          case (phase)
            CANDIDATE_SETTLE: begin
              dlev_rose <= 1'b0;
              dlev_fell <= 1'b0;
              if (phase_count == 16'(SETTLE - 1)) begin
                phase       <= CANDIDATE_ADAPT;
                phase_count <= '0;
              end
            end

            CANDIDATE_ADAPT: begin
              dlev_last <= dlev;
              if (phase_count >= 16'(CTLE_ADAPT / 2)) begin
                if (dlev > dlev_last) dlev_rose <= 1'b1;
                if (dlev < dlev_last) dlev_fell <= 1'b1;
              end
              if ((phase_count >= 16'(CTLE_ADAPT - 1) && settled) || phase_count == 16'(CTLE_LONGEST - 1)) begin
                phase       <= PROBING;
                phase_count <= '0;
              end
            end

            default:
              if (phase_count == 16'(CTLE_PROBE - 1)) begin
                phase       <= CANDIDATE_SETTLE;
                phase_count <= '0;
                candidate   <= candidate + 4'd1;
                if (better) begin
                  best_score <= score;
                  best_ctle1 <= ctle1;
                  best_ctle2 <= ctle2;
                end

                if (candidate == 4'd7) begin
                  ctle1 <= better ? ctle1 : best_ctle1;
                  ctle2 <= '0;
                end else if (candidate == 4'd15) begin
                  ctle1 <= better ? ctle1 : best_ctle1;
                  ctle2 <= better ? ctle2 : best_ctle2;
                  if ((better ? score : best_score) == '0) begin
                    mode   <= FROZEN;
                    status <= ST_NO_CTLE;
                  end else begin
                    mode        <= DFE_ADAPT;
                    step_count  <= '0;
                    phase_count <= '0;
                  end
                end else if (candidate < 4'd7) begin
                  ctle1 <= ctle1 + 3'd1;
                end else begin
                  ctle2 <= ctle2 + 3'd1;
                end
              end
          endcase
        end

        DFE_ADAPT: begin
          if (phase_count == 16'(DFE_CYCLES)) begin
            if (dlev > 7'sd0 && dlev < 7'sd63) begin
              mode             <= MISSION;
              dlev_trained     <= dlev;
              idle_count       <= '0;
              window_count     <= '0;
              window_samples   <= '0;
              background_count <= '0;
            end else begin
              mode   <= FROZEN;
              status <= ST_DLEV_RANGE;
            end
          end
        end

        MISSION: begin
          // background CTLE: a large h1 either way moves CTLE2 one code
          background_count <= background_count + 13'd1;
          if (background_count == 13'(CTLE_PERIOD - 1)) begin
            background_count <= '0;
            if (tap1 > $signed(7'(CTLE_BAND)) && ctle2 != 3'd7) ctle2 <= ctle2 + 3'd1;
            else if (tap1 < -$signed(7'(CTLE_BAND)) && ctle2 != 3'd0) ctle2 <= ctle2 - 3'd1;
          end

          // An idle line reaches the loops as a run of zeros with the odd one from noise,
          // so a window with under 1/16 usable samples counts as quiet. If the noise
          // gets the taps going, the loops lock onto their own decisions at a small dLev,
          // so a window with dLev under half its trained code counts as quiet too.
          window_count   <= window_count + 7'd1;
          window_samples <= window_samples + {6'b0, sampled};
          if (window_count == 7'(QUIET_WINDOW - 1)) begin
            window_count   <= '0;
            window_samples <= '0;
            if (window_samples + {6'b0, sampled} >= 8'(QUIET_LIMIT) && dlev >= dlev_trained >>> 1)
              idle_count <= '0;
            else if (idle_count < 16'hff00) idle_count <= idle_count + 16'(QUIET_WINDOW);
          end
          if (idle_count >= timeout_mission) begin
            mode   <= FROZEN;
            status <= ST_SIGNAL_LOST;
          end
        end

        default: ;
      endcase
    end
  end

  // loop control
  always_comb begin
    mute          = mode == RESET || (mode == OFFSET_CAL && phase == TRIMMING);
    trim_start    = mode == RESET;
    trim_run      = mode == OFFSET_CAL && phase == TRIMMING;
    lms_load      = mode == RESET || mode == OFFSET_CAL ||
                    (mode == DFE_ADAPT && phase_count == 16'd0) ||
                    (mode == CTLE_SEARCH && phase == CANDIDATE_SETTLE && candidate == 4'd0 && phase_count == 16'd0);
    lms_load_zero = mode != DFE_ADAPT;
    lms_adapt     = (mode == CTLE_SEARCH && phase == CANDIDATE_ADAPT) ||
                    (mode == DFE_ADAPT && phase_count >= 16'(SETTLE)) || mode == MISSION;
    lms_mission   = mode == MISSION;
    probe_load    = mode == CTLE_SEARCH && phase == CANDIDATE_ADAPT;
    probe         = mode == CTLE_SEARCH && phase == PROBING;
    probe_sum     = probe && phase_count >= 16'(CTLE_PROBE - CTLE_SUM - 1);
    dlev_zero     = mode == RESET || mode == OFFSET_CAL;
    dlev_probe    = probe;
  end

endmodule
