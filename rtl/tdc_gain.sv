module tdc_gain #(
  parameter int SETTLE = 64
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

  // The lock point moves to code 3.5 (or 11.5 for a step down) while the retimer is stepped one
  // main phase, so that a step of up to 11 lsb stays inside the tdc span.
  typedef enum logic [1:0] {IDLE, SHIFT, MEASURE} state_t;

  state_t             state;
  logic               down;
  logic [2:0]         cycle;
  logic [6:0]         steps;
  logic [6:0]         timer;
  logic signed [5:0]  stepped;
  logic signed [13:0] sum;
  logic               clipped;
  logic signed [13:0] difference, sum_next;

  assign difference = down ? 14'(error2) - 14'(stepped) : 14'(stepped) - 14'(error2);
  assign sum_next   = sum + difference;

  assign error_offset  = state == IDLE ? 6'sd0 : (down ? -6'sd8 : 6'sd8);
  assign hold          = state == MEASURE && (cycle == 3'd1 || cycle == 3'd2);
  assign measure_phase = (state == MEASURE && (cycle == 3'd0 || cycle == 3'd1))
                         ? (down ? phase - 1'b1 : phase + 1'b1) : phase;

  always_ff @(posedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      state   <= IDLE;
      down    <= 1'b0;
      cycle   <= '0;
      steps   <= '0;
      timer   <= '0;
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
            cycle <= '0;
            steps <= '0;
            state <= MEASURE;
          end
        end

        // six cycles a step: two on the stepped phase, and the tdc reads each two cycles later
        MEASURE: begin
          cycle <= cycle == 3'd5 ? 3'd0 : cycle + 1'b1;
          if (saturated) clipped <= 1'b1;
          if (cycle == 3'd2) stepped <= error2;
          if (cycle == 3'd5) begin
            sum   <= sum_next;
            steps <= steps + 1'b1;
            if (steps == 7'd63) begin
              busy   <= 1'b0;
              done   <= 1'b1;
              valid  <= !clipped;
              step64 <= sum_next < 0 ? 12'd0 : 12'(sum_next);
              state  <= IDLE;
            end
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
