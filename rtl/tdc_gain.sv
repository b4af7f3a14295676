module tdc_gain #(
  parameter int SETTLE = 64,
  parameter int SWEEP  = 11
) (
  input  logic              ref_clk,
  input  logic              reset_n,
  input  logic              start,
  input  logic [2:0]        phase,
  input  logic signed [5:0] error2,
  input  logic              saturated,
  output logic              busy,
  output logic              done,
  output logic              valid,
  output logic [2:0]        measure_phase,
  output logic              hold,
  output logic signed [5:0] error_offset,
  output logic [11:0]       step64
);

  // The lock point sweeps from code 2 to code 4 and back (12 to 14 for a step down from phase 7)
  // in half-lsb moves, so a step of up to 11 lsb stays inside the tdc span. A reading of the
  // quantised step is biased by the lock point's place within one lsb, and the sweep spreads
  // that place evenly. SWEEP is prime to the four-cycle frame so that the frames do not keep
  // landing on the same place.
  typedef enum logic [1:0] {IDLE, SHIFT, MEASURE} state_t;

  state_t             state;
  logic               down, rising;
  logic [1:0]         cycle;
  logic [2:0]         depth;
  logic [3:0]         sweep_timer;
  logic [6:0]         frames;
  logic [6:0]         timer;
  logic signed [5:0]  previous, stepped;
  logic signed [15:0] sum, sum_next;
  logic signed [7:0]  difference;
  logic               clipped;

  // each frame steps the retimer for one cycle and reads the stop edges before, on and after the
  // step, so a drift of the lock point across the frame cancels
  assign difference = 8'(stepped) * 8'sd2 - 8'(previous) - 8'(error2);
  assign sum_next   = down ? sum - 16'(difference) : sum + 16'(difference);

  assign error_offset  = state == IDLE ? 6'sd0
                         : (down ? -(6'sd9 + 6'(depth)) : 6'sd11 - 6'(depth));
  assign measure_phase = (state == MEASURE && cycle == 2'd0)
                         ? (down ? phase - 1'b1 : phase + 1'b1) : phase;

  // the stepped stop edge reaches error2 at the end of the cycle after its phase is selected, and
  // the filter must not act on it
  assign hold = state == MEASURE && cycle == 2'd1;

  // lock point sweep
  always_ff @(posedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      depth       <= '0;
      rising      <= 1'b1;
      sweep_timer <= '0;
    end else if (state != MEASURE) begin
      depth       <= '0;
      rising      <= 1'b1;
      sweep_timer <= 4'(SWEEP - 1);
    end else if (sweep_timer != 0) begin
      sweep_timer <= sweep_timer - 1'b1;
    end else begin
      sweep_timer <= 4'(SWEEP - 1);
      if (rising) begin
        depth  <= depth + 1'b1;
        rising <= depth != 3'd3;
      end else begin
        depth  <= depth - 1'b1;
        rising <= depth == 3'd1;
      end
    end
  end

  always_ff @(posedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      state   <= IDLE;
      down    <= 1'b0;
      cycle   <= '0;
      frames  <= '0;
      timer   <= '0;
      previous  <= '0;
      stepped <= '0;
      sum     <= '0;
      clipped <= 1'b0;
      busy    <= 1'b0;
      done    <= 1'b0;
      valid   <= 1'b0;
      step64  <= '0;
    end else begin
      done <= 1'b0;
      case (state)
        IDLE: if (start) begin
          down    <= phase == 3'd7;
          busy    <= 1'b1;
          timer   <= 7'(SETTLE);
          sum     <= '0;
          clipped <= 1'b0;
          state   <= SHIFT;
        end

        SHIFT: begin
          timer <= timer - 1'b1;
          if (timer == 0) begin
            cycle  <= '0;
            frames <= '0;
            state  <= MEASURE;
          end
        end

        MEASURE: begin
          cycle <= cycle + 1'b1;
          if (saturated) clipped <= 1'b1;
          if (cycle == 2'd0) previous <= error2;
          if (cycle == 2'd1) stepped <= error2;
          if (cycle == 2'd2) begin
            sum    <= sum_next;
            frames <= frames + 1'b1;

            // 64 frames give twice the summed step of 64 phase steps
            if (frames == 7'd63) begin
              busy   <= 1'b0;
              done   <= 1'b1;
              valid  <= !clipped;
              step64 <= sum_next < 0 ? 12'd0 : 12'(sum_next >>> 1);
              state  <= IDLE;
            end
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
