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
  output logic [4:0][9:0]  stored_step_down,
  output logic [4:0][9:0]  stored_step_up,
  output logic [4:0][9:0]  stored_gain,
  output logic [4:0][11:0] stored_kp,
  output logic [4:0][11:0] stored_ki
);

  // the band bisection counts over WINDOW reference cycles, and the fine and neighbour counts
  // over four windows, for a quarter of the count error on the fine code and band steps
  localparam logic [13:0] WINDOW = 14'(1 << WINDOW_LOG2);
  localparam logic [13:0] LONG   = 14'(4 << WINDOW_LOG2);

  typedef enum logic [3:0] {
    IDLE, SETTLING, COUNTING, NEXT, DIVIDE_GAIN, WAIT_GAIN, DIVIDE_CODE, WAIT_CODE, DIVIDE_DOWN,
    WAIT_DOWN, CHOOSE, DIVIDE_UP, WAIT_UP, FINISH
  } state_t;

  typedef enum logic [2:0] {SAR, LOW, HIGH, SLOWER, OTHER} measure_t;

  state_t      state;
  measure_t    measure;
  logic [1:0]  bit_index;
  logic [3:0]  result;
  logic [13:0] timer;
  logic [13:0] first_count, counts, low_count, high_count, slower_count, other_count;
  logic [2:0]  active_slot;
  logic        moved;
  logic [9:0]  moved_gain;

  logic        count_fast;
  logic [14:0] searched_mid2, mid2, slower2, faster2;
  logic signed [15:0] offset2, down2, up2;
  logic [9:0]  searched_gain, gain32;
  logic        gain_bad;

  logic        divide_start, divide_done;
  logic [31:0] dividend, quotient;
  logic [23:0] divisor;

  logic signed [12:0] code_q4;
  logic [9:0]         step_down, step_up;

  assign count_fast = counts >= WINDOW;

  // Twice the counts at fine 32 of the stored band and its neighbours, and its fine gain over 32
  // codes. The searched band is measured at fine 16 and 48 and its slower neighbour at 32. When
  // the target lies nearer that neighbour, it becomes the stored band, the next slower band is
  // counted too, and the gain is scaled by the frequency, as the relative fine gain changes by
  // about 1% a band.
  always_comb begin
    searched_mid2 = 15'(low_count) + 15'(high_count);
    gain_bad      = high_count <= low_count || (high_count - low_count) > 14'd1023;
    searched_gain = gain_bad ? 10'd1 : 10'(high_count - low_count);
    if (moved) begin
      mid2    = {slower_count, 1'b0};
      slower2 = {other_count, 1'b0};
      faster2 = searched_mid2;
      gain32  = moved_gain;
    end else begin
      mid2    = searched_mid2;
      slower2 = {slower_count, 1'b0};
      faster2 = {other_count, 1'b0};
      gain32  = searched_gain;
    end
    offset2 = 16'({LONG, 1'b0}) - 16'(mid2);
    down2   = 16'(mid2) - 16'(slower2);
    up2     = 16'(faster2) - 16'(mid2);
    if (down2 < 0) down2 = '0;
    if (up2 < 0) up2 = '0;
  end

  serial_divide #(.DIVIDEND_WIDTH(32), .DIVISOR_WIDTH(24)) divide (
    .clk(ref_clk), .reset_n, .start(divide_start), .dividend, .divisor,
    .busy(), .done(divide_done), .quotient
  );

  always_comb begin
    divisor = 24'(gain32);
    case (state)
      DIVIDE_GAIN, WAIT_GAIN: begin
        dividend = 32'(searched_gain) * 32'(mid2);
        divisor  = 24'(searched_mid2);
      end
      DIVIDE_DOWN, WAIT_DOWN: dividend = 32'(down2) << 8;
      DIVIDE_UP, WAIT_UP:     dividend = 32'(up2) << 8;
      default: dividend = 32'(offset2 < 0 ? 16'(-offset2) : offset2) << 8;
    endcase
  end

  // search sequence
  always_ff @(posedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      state        <= IDLE;
      measure      <= SAR;
      bit_index    <= '0;
      result       <= '0;
      timer        <= '0;
      first_count  <= '0;
      counts       <= '0;
      low_count    <= '0;
      high_count   <= '0;
      slower_count <= '0;
      other_count  <= '0;
      active_slot  <= '0;
      moved        <= 1'b0;
      moved_gain   <= '0;
      band         <= 4'd8;
      fine         <= 6'd32;
      busy         <= 1'b0;
      done         <= 1'b0;
      divide_start <= 1'b0;
      code_q4      <= '0;
      step_down    <= '0;
      step_up      <= '0;
    end else begin
      done         <= 1'b0;
      divide_start <= 1'b0;
      case (state)
        IDLE: if (start) begin
          active_slot <= slot;
          busy        <= 1'b1;
          moved       <= 1'b0;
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
              if (result == 4'd15) begin
                slower_count <= '0;
                state        <= DIVIDE_CODE;
              end else begin
                measure <= SLOWER;
                band    <= result + 1'b1;
                fine    <= 6'd32;
              end
            end
            SLOWER: begin
              slower_count <= counts;
              band         <= result;
              state        <= DIVIDE_CODE;
            end
            OTHER: begin
              other_count <= counts;
              band        <= result;
              if (moved) state <= DIVIDE_GAIN;
              else state <= DIVIDE_UP;
            end
            default: state <= IDLE;
          endcase
        end

        DIVIDE_GAIN: begin
          divide_start <= 1'b1;
          state        <= WAIT_GAIN;
        end

        WAIT_GAIN: if (divide_done) begin
          moved_gain <= gain_bad ? 10'd1 : (quotient > 32'd1023 ? 10'd1023 : quotient[9:0]);
          state      <= DIVIDE_CODE;
        end

        DIVIDE_CODE: begin
          divide_start <= 1'b1;
          state        <= WAIT_CODE;
        end

        WAIT_CODE: if (divide_done) begin
          code_q4 <= offset2 < 0 ? 13'sd512 - 13'(signed'({1'b0, quotient[11:0]}))
                                 : 13'sd512 + 13'(signed'({1'b0, quotient[11:0]}));
          if (quotient > 32'd2559) code_q4 <= offset2 < 0 ? -13'sd2048 : 13'sd2047;
          if (result == 4'd15) begin
            step_down <= '0;
            state     <= CHOOSE;
          end else begin
            state <= DIVIDE_DOWN;
          end
        end

        DIVIDE_DOWN: begin
          divide_start <= 1'b1;
          state        <= WAIT_DOWN;
        end

        WAIT_DOWN: if (divide_done) begin
          step_down <= quotient > 32'd1023 ? 10'd1023 : quotient[9:0];
          state     <= CHOOSE;
        end

        // the nearer of the searched band and its slower neighbour is stored
        CHOOSE: begin
          timer <= 14'(SETTLE);
          fine  <= 6'd32;
          if (!moved && result != 4'd15 && 14'(code_q4) < 14'sd512 - signed'(14'(step_down >> 1))) begin
            moved  <= 1'b1;
            result <= result + 1'b1;
            if (result == 4'd14) begin
              other_count <= '0;
              band        <= 4'd15;
              state       <= DIVIDE_GAIN;
            end else begin
              band    <= result + 4'd2;
              measure <= OTHER;
              state   <= SETTLING;
            end
          end else if (moved) begin
            state <= DIVIDE_UP;
          end else if (result == 4'd0) begin
            step_up <= '0;
            state   <= FINISH;
          end else begin
            band    <= result - 1'b1;
            measure <= OTHER;
            state   <= SETTLING;
          end
        end

        DIVIDE_UP: begin
          divide_start <= 1'b1;
          state        <= WAIT_UP;
        end

        WAIT_UP: if (divide_done) begin
          step_up <= quotient > 32'd1023 ? 10'd1023 : quotient[9:0];
          state   <= FINISH;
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

  // store per ratio
  logic final_valid;

  assign final_valid = !gain_bad && code_q4 >= 0 && code_q4 <= 13'sd1008;

  always_ff @(posedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      stored_valid     <= '0;
      stored_band      <= '0;
      stored_code      <= '0;
      stored_step_down <= '0;
      stored_step_up   <= '0;
      stored_gain      <= '0;
      stored_kp        <= '0;
      stored_ki        <= '0;
    end else begin
      if (state == FINISH) begin
        stored_valid[active_slot]     <= final_valid;
        stored_band[active_slot]      <= result;
        stored_code[active_slot]      <= final_valid ? 10'(code_q4) : 10'd512;
        stored_step_down[active_slot] <= step_down;
        stored_step_up[active_slot]   <= step_up;
        stored_gain[active_slot]      <= gain32;
      end
      if (gain_write) begin
        stored_kp[gain_slot] <= kp_in;
        stored_ki[gain_slot] <= ki_in;
      end
    end
  end

endmodule
