module band_search #(
  parameter int WINDOW_LOG2 = 10,
  parameter int SETTLE      = 16
) (
  input  logic             ref_clk,
  input  logic             reset_n,
  input  logic             start,
  input  logic [2:0]       slot,
  input  logic [13:0]      count,
  output logic             busy,
  output logic             done,
  output logic [3:0]       band,
  output logic [5:0]       fine,

  input  logic             gain_write,
  input  logic [2:0]       gain_slot,
  input  logic [11:0]      kp_in,
  input  logic [11:0]      ki_in,

  output logic [4:0]       stored_valid,
  output logic [4:0][3:0]  stored_band,
  output logic [4:0][9:0]  stored_code,
  output logic [4:0][9:0]  stored_step,
  output logic [4:0][9:0]  stored_gain,
  output logic [4:0][11:0] stored_kp,
  output logic [4:0][11:0] stored_ki
);

  // the band bisection counts over WINDOW reference cycles, and the fine and neighbour counts
  // over four windows, for a quarter of the count error on the fine code and band step
  localparam logic [13:0] WINDOW = 14'(1 << WINDOW_LOG2);
  localparam logic [13:0] LONG   = 14'(4 << WINDOW_LOG2);

  typedef enum logic [3:0] {
    IDLE, SETTLING, COUNTING, NEXT, DIVIDE_CODE, WAIT_CODE, DIVIDE_STEP, WAIT_STEP, FINISH
  } state_t;

  typedef enum logic [2:0] {SAR, LOW, HIGH, NEIGHBOUR} measure_t;

  state_t      state;
  measure_t    measure;
  logic [1:0]  bit_index;
  logic [3:0]  result;
  logic [13:0] timer;
  logic [13:0] first_count, counts, low_count, high_count, neighbour_count;
  logic [2:0]  active_slot;

  logic [3:0]  neighbour;
  logic        count_fast;
  logic signed [15:0] offset_counts, band_counts;
  logic [9:0]  gain32;
  logic        gain_bad;

  logic        divide_start, divide_done;
  logic [31:0] dividend, quotient;
  logic [23:0] divisor;

  logic signed [12:0] code_q4;
  logic [9:0]         step;

  assign neighbour  = (result == 4'd15) ? 4'd14 : result + 4'd1;
  assign count_fast = counts >= WINDOW;

  // counts of the chosen band: fine gain over 32 codes, offset of the target from fine 16 and
  // the band step against the neighbour at fine 32 (the mean of fine 16 and 48)
  always_comb begin
    offset_counts = 16'(LONG) - 16'(low_count);
    band_counts   = 16'(low_count) + 16'(high_count) - 16'(neighbour_count) - 16'(neighbour_count);
    if (band_counts < 0) band_counts = -band_counts;
    gain_bad = high_count <= low_count || (high_count - low_count) > 14'd1023;
    gain32   = gain_bad ? 10'd1 : 10'(high_count - low_count);
  end

  serial_divide #(.DIVIDEND_WIDTH(32), .DIVISOR_WIDTH(24)) divide (
    .clk(ref_clk), .reset_n, .start(divide_start), .dividend, .divisor,
    .busy(), .done(divide_done), .quotient
  );

  always_comb begin
    divisor  = 24'(gain32);
    dividend = (state == DIVIDE_STEP || state == WAIT_STEP)
               ? 32'(band_counts) << 8
               : 32'(offset_counts < 0 ? 16'(-offset_counts) : offset_counts) << 9;
  end

  // search sequence
  always_ff @(posedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      state           <= IDLE;
      measure         <= SAR;
      bit_index       <= '0;
      result          <= '0;
      timer           <= '0;
      first_count     <= '0;
      counts          <= '0;
      low_count       <= '0;
      high_count      <= '0;
      neighbour_count <= '0;
      active_slot     <= '0;
      band            <= 4'd8;
      fine            <= 6'd32;
      busy            <= 1'b0;
      done            <= 1'b0;
      divide_start    <= 1'b0;
      code_q4         <= '0;
      step            <= '0;
    end else begin
      done         <= 1'b0;
      divide_start <= 1'b0;
      case (state)
        IDLE: if (start) begin
          active_slot <= slot;
          busy        <= 1'b1;
          measure     <= SAR;
          bit_index   <= 2'd3;
          result      <= '0;
          band        <= 4'd8;
          fine        <= 6'd32;
          timer       <= 14'(SETTLE);
          state       <= SETTLING;
        end

        SETTLING: begin
          timer <= timer - 1'b1;
          if (timer == 0) begin
            first_count <= count;
            timer       <= (measure == SAR ? WINDOW : LONG) - 1'b1;
            state       <= COUNTING;
          end
        end

        COUNTING: begin
          timer <= timer - 1'b1;
          if (timer == 0) begin
            counts <= count - first_count;
            state  <= NEXT;
          end
        end

        NEXT: begin
          timer <= 14'(SETTLE);
          state <= SETTLING;
          case (measure)
            SAR: begin
              // higher bands are slower, so keep the bit while the band is still fast enough
              if (count_fast) result <= band;
              if (bit_index == 0) begin
                measure <= LOW;
                band    <= count_fast ? band : result;
                fine    <= 6'd16;
              end else begin
                bit_index <= bit_index - 1'b1;
                band      <= (count_fast ? band : result) | (4'd1 << (bit_index - 1'b1));
              end
            end
            LOW: begin
              low_count <= counts;
              measure   <= HIGH;
              fine      <= 6'd48;
            end
            HIGH: begin
              high_count <= counts;
              measure    <= NEIGHBOUR;
              band       <= neighbour;
              fine       <= 6'd32;
            end
            NEIGHBOUR: begin
              neighbour_count <= counts;
              band            <= result;
              state           <= DIVIDE_CODE;
            end
            default: state <= IDLE;
          endcase
        end

        DIVIDE_CODE: begin
          divide_start <= 1'b1;
          state        <= WAIT_CODE;
        end

        WAIT_CODE: if (divide_done) begin
          code_q4 <= offset_counts < 0 ? 13'sd256 - 13'(signed'({1'b0, quotient[11:0]}))
                                       : 13'sd256 + 13'(signed'({1'b0, quotient[11:0]}));
          if (quotient > 32'd4095) code_q4 <= offset_counts < 0 ? -13'sd2048 : 13'sd2047;
          state <= DIVIDE_STEP;
        end

        DIVIDE_STEP: begin
          divide_start <= 1'b1;
          state        <= WAIT_STEP;
        end

        WAIT_STEP: if (divide_done) begin
          step  <= quotient > 32'd1023 ? 10'd1023 : quotient[9:0];
          state <= FINISH;
        end

        FINISH: begin
          busy  <= 1'b0;
          done  <= 1'b1;
          state <= IDLE;
        end

        default: state <= IDLE;
      endcase
    end
  end

  // store per ratio, moved to the slower neighbour when the target lies nearer its centre
  logic               move;
  logic signed [13:0] final_code;
  logic [3:0]         final_band;
  logic               final_valid;

  always_comb begin
    move       = result != 4'd15 && 14'(code_q4) < 14'sd512 - signed'(14'(step >> 1));
    final_band = move ? result + 4'd1 : result;
    final_code = move ? 14'(code_q4) + signed'(14'(step)) : 14'(code_q4);
    final_valid = !gain_bad && final_code >= 0 && final_code <= 14'sd1008;
  end

  always_ff @(posedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      stored_valid <= '0;
      stored_band  <= '0;
      stored_code  <= '0;
      stored_step  <= '0;
      stored_gain  <= '0;
      stored_kp    <= '0;
      stored_ki    <= '0;
    end else begin
      if (state == FINISH) begin
        stored_valid[active_slot] <= final_valid;
        stored_band[active_slot]  <= final_band;
        stored_code[active_slot]  <= final_valid ? 10'(final_code) : 10'd512;
        stored_step[active_slot]  <= step;
        stored_gain[active_slot]  <= gain32;
      end
      if (gain_write) begin
        stored_kp[gain_slot] <= kp_in;
        stored_ki[gain_slot] <= ki_in;
      end
    end
  end

endmodule
