module sequencer #(
  parameter int unsigned KP_UNIT_Q8   = 37,
  parameter int unsigned KI_UNIT_Q12  = 9,
  parameter int unsigned TDC_SCALE    = 10667,
  parameter int          WINDOW_LOG2  = 10,
  parameter int          LOCK_TIMEOUT = 1023
) (
  input  logic              ref_clk,
  input  logic              reset_n,
  input  logic              enable,
  input  logic [4:0]        ratio_request,
  input  logic [13:0]       count,

  input  logic signed [5:0] error2,
  input  logic              saturated,
  input  logic              locked,
  input  logic              lost,
  input  logic              pull_in_failed,
  input  logic [9:0]        code,
  output logic              hop,

  output logic [3:0]        band,
  output logic [4:0]        ratio,
  output logic              restart,
  output logic [2:0]        retimer_phase,
  output logic              filter_load,
  output logic [9:0]        load_code,
  output logic              filter_hold,
  output logic signed [5:0] error_offset,
  output logic [11:0]       kp,
  output logic [11:0]       ki,
  output logic              lock_active,
  output logic              lock_restart,
  output logic              running,
  output logic              cal_fail,
  output logic              tdc_measured,
  output logic [13:0]       tdc_scale,

  input  logic [2:0]        reg_slot,
  output logic              slot_valid,
  output logic [3:0]        slot_band,
  output logic [9:0]        slot_code,
  output logic [9:0]        slot_step_down,
  output logic [9:0]        slot_step_up,
  output logic [9:0]        slot_gain,
  output logic [11:0]       slot_kp,
  output logic [11:0]       slot_ki
);

  typedef enum logic [3:0] {
    IDLE, CAL_RESTART, CAL_SEARCH, GAINS, SELECT, PARK, RELOCK, ALIGN, LOCKING, TDC_MEASURE,
    RUN, SEARCH_AGAIN
  } state_t;

  state_t      state, after_gains;
  logic [2:0]  slot, active, gain_slot;
  logic [10:0] timer;
  logic [2:0]  align_steps;
  logic        loop_closed, tdc_tried;
  logic [2:0]  phase;

  // stored codes per ratio
  logic              search_start, search_done;
  logic [3:0]        search_band;
  logic [5:0]        search_fine;
  logic              gain_write, gain_start, gain_done;
  logic [11:0]       gain_kp, gain_ki;
  logic [4:0]        stored_valid;
  logic [4:0][3:0]   stored_band;
  logic [4:0][9:0]   stored_code;
  logic [4:0][9:0]   stored_step_down, stored_step_up, stored_gain;
  logic [4:0][11:0]  stored_kp, stored_ki;

  band_search #(.WINDOW_LOG2(WINDOW_LOG2)) search (
    .ref_clk, .reset_n, .start(search_start), .slot, .count,
    .busy(), .done(search_done), .band(search_band), .fine(search_fine),
    .gain_write, .gain_slot, .kp_in(gain_kp), .ki_in(gain_ki),
    .stored_valid, .stored_band, .stored_code, .stored_step_down, .stored_step_up, .stored_gain,
    .stored_kp, .stored_ki
  );

  loop_gain #(
    .KP_UNIT_Q8(KP_UNIT_Q8), .KI_UNIT_Q12(KI_UNIT_Q12), .WINDOW_LOG2(WINDOW_LOG2)
  ) gains (
    .ref_clk, .reset_n, .start(gain_start), .gain32(stored_gain[gain_slot]), .tdc_scale,
    .busy(), .done(gain_done), .kp(gain_kp), .ki(gain_ki)
  );

  assign gain_write = gain_done;

  // tdc lsb in units of the main phase step
  logic              tdc_start, tdc_done, tdc_valid, tdc_hold;
  logic [2:0]        measure_phase;
  logic signed [5:0] tdc_offset;
  logic [11:0]       step64;

  tdc_gain measure (
    .ref_clk, .reset_n, .start(tdc_start), .phase, .error2, .saturated,
    .busy(), .done(tdc_done), .valid(tdc_valid), .measure_phase, .hold(tdc_hold),
    .error_offset(tdc_offset), .step64
  );

  // band hop in lock
  logic [3:0] hop_band;
  logic       hop_pending;
  logic [9:0] hop_code;

  band_hop #(.WINDOW_LOG2(WINDOW_LOG2)) hopper (
    .ref_clk, .reset_n, .enable(state == RUN && locked), .code, .band,
    .stored_band(stored_band[active]), .step_down(stored_step_down[active]),
    .step_up(stored_step_up[active]), .gain32(stored_gain[active]), .hop, .hop_band, .hop_code
  );

  // ratio change: the target's stored codes moved by the drift of the active ratio, measured
  // as the present code, referred to the stored band by its measured steps, against the stored
  // code
  logic [2:0]          target;
  logic                target_valid;
  logic signed [15:0]  referred, drift, moved;
  logic [3:0]          moved_band;
  logic [9:0]          moved_code;

  assign target       = 3'(ratio_request - 5'd12);
  assign target_valid = ratio_request >= 5'd12 && ratio_request <= 5'd16 && stored_valid[target];

  always_comb begin
    if (band < stored_band[active])
      referred = 16'(code) + (16'(signed'({1'b0, stored_band[active]})) - 16'(signed'({1'b0, band})))
                             * 16'(stored_step_up[active]);
    else
      referred = 16'(code) - (16'(signed'({1'b0, band})) - 16'(signed'({1'b0, stored_band[active]})))
                             * 16'(stored_step_down[active]);
    drift      = referred - 16'(stored_code[active]);
    moved      = 16'(stored_code[target]) + drift;
    moved_band = stored_band[target];
    if (moved > 16'sd880 && moved_band != 0) begin
      moved_band = moved_band - 1'b1;
      moved      = moved - 16'(stored_step_up[target]);
    end else if (moved < 16'sd128 && moved_band != 4'd15) begin
      moved_band = moved_band + 1'b1;
      moved      = moved + 16'(stored_step_down[target]);
    end
    moved_code = moved < 0 ? 10'd0 : (moved > 16'sd1023 ? 10'd1023 : 10'(moved));
  end

  // retimer step toward the reference: saturated, two main phases; inside the span, the nearest
  // whole number of phase steps, each tdc_scale / (64 ratio) in error2 units
  logic [1:0]  align_move;
  logic [17:0] magnitude;

  always_comb begin
    magnitude = 18'(error2 < 0 ? 6'(-error2) : error2) * 18'(ratio) << 6;
    if (saturated)                            align_move = 2'd2;
    else if (magnitude > 18'(tdc_scale) * 3)  align_move = 2'd2;
    else if (magnitude > 18'(tdc_scale))      align_move = 2'd1;
    else                                      align_move = 2'd0;
  end

  // filter and codes
  assign kp           = stored_kp[active];
  assign ki           = stored_ki[active];
  assign filter_hold  = !loop_closed || (state == TDC_MEASURE && tdc_hold);
  assign error_offset = state == TDC_MEASURE ? tdc_offset : 6'sd0;
  assign running       = state == RUN;
  assign retimer_phase = state == TDC_MEASURE ? measure_phase : phase;

  assign slot_valid = stored_valid[reg_slot];
  assign slot_band  = stored_band[reg_slot];
  assign slot_code  = stored_code[reg_slot];
  assign slot_step_down = stored_step_down[reg_slot];
  assign slot_step_up   = stored_step_up[reg_slot];
  assign slot_gain  = stored_gain[reg_slot];
  assign slot_kp    = stored_kp[reg_slot];
  assign slot_ki    = stored_ki[reg_slot];

  always_ff @(posedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      state        <= IDLE;
      after_gains  <= SELECT;
      slot         <= '0;
      active       <= 3'd4;
      gain_slot    <= '0;
      timer        <= '0;
      align_steps  <= '0;
      loop_closed  <= 1'b0;
      tdc_tried    <= 1'b0;
      band         <= 4'd8;
      ratio        <= 5'd16;
      restart      <= 1'b1;
      phase        <= 3'd4;
      filter_load  <= 1'b0;
      load_code    <= 10'd512;
      lock_active  <= 1'b0;
      lock_restart <= 1'b0;
      cal_fail     <= 1'b0;
      tdc_measured <= 1'b0;
      tdc_scale    <= 14'(TDC_SCALE);
      search_start <= 1'b0;
      gain_start   <= 1'b0;
      tdc_start    <= 1'b0;
      hop_pending  <= 1'b0;
    end else begin
      filter_load  <= 1'b0;
      lock_restart <= 1'b0;
      hop_pending  <= 1'b0;

      // the filter takes a load one cycle after it is asked for, and a hop must move the band
      // on that same edge, or the band step runs a whole reference cycle without its fine offset
      if (hop_pending) band <= hop_band;
      search_start <= 1'b0;
      gain_start   <= 1'b0;
      tdc_start    <= 1'b0;

      if (!enable) begin
        state       <= IDLE;
        loop_closed <= 1'b0;
        lock_active <= 1'b0;
        restart     <= 1'b1;
        band        <= 4'd8;
        filter_load <= 1'b1;
        load_code   <= 10'd512;
        cal_fail    <= 1'b0;
      end else case (state)
        // mid-scale codes and a held divider until enabled
        IDLE: begin
          slot    <= '0;
          timer   <= 11'd2;
          ratio   <= 5'd12;
          state   <= CAL_RESTART;
        end

        // band search of every ratio, each on a freshly restarted divider
        CAL_RESTART: begin
          timer <= timer - 1'b1;
          if (timer == 11'd0) begin
            restart <= 1'b0;
            timer   <= 11'd8;
            state   <= CAL_SEARCH;
          end
        end

        CAL_SEARCH: begin
          band        <= search_band;
          filter_load <= 1'b1;
          load_code   <= {search_fine, 4'd0};
          if (timer != 0) begin
            timer <= timer - 1'b1;
            if (timer == 11'd1) search_start <= 1'b1;
          end else if (search_done) begin
            if (slot == 3'd4) begin
              gain_slot   <= '0;
              gain_start  <= 1'b1;
              after_gains <= SELECT;
              state       <= GAINS;
            end else begin
              slot    <= slot + 1'b1;
              ratio   <= ratio + 1'b1;
              restart <= 1'b1;
              timer   <= 11'd2;
              state   <= CAL_RESTART;
            end
          end
        end

        // loop gains of every ratio from its fine gain and the tdc scale
        GAINS: if (gain_done) begin
          if (gain_slot == 3'd4) begin
            state <= after_gains;
          end else begin
            gain_slot  <= gain_slot + 1'b1;
            gain_start <= 1'b1;
          end
        end

        SELECT: begin
          active <= target;
          if (target_valid) begin
            cal_fail  <= 1'b0;
            band      <= stored_band[target];
            load_code <= stored_code[target];
            state     <= RELOCK;
          end else begin
            state <= PARK;
          end
          filter_load <= 1'b1;
          ratio       <= ratio_request;
          restart     <= 1'b1;
          timer       <= 11'd2;
          loop_closed <= 1'b0;
          lock_active <= 1'b0;
        end

        // no band brackets the target: mid-scale codes, loop open
        PARK: begin
          cal_fail    <= 1'b1;
          band        <= 4'd8;
          filter_load <= 1'b1;
          load_code   <= 10'd512;
          restart     <= 1'b0;
          if (ratio_request != ratio) state <= SELECT;
        end

        // restart on a reference edge with the retimer at mid-range
        RELOCK: begin
          phase        <= 3'd4;
          lock_restart <= 1'b1;
          timer        <= timer - 1'b1;
          if (timer == 0) begin
            restart     <= 1'b0;
            timer       <= 11'd3;
            align_steps <= '0;
            state       <= ALIGN;
          end
        end

        ALIGN: begin
          timer <= timer - 1'b1;
          if (timer == 0) begin
            timer       <= 11'd3;
            align_steps <= align_steps + 1'b1;
            if (align_move == 0 || align_steps == 3'd5) begin
              loop_closed <= 1'b1;
              lock_active <= 1'b1;
              timer       <= 11'(LOCK_TIMEOUT);
              state       <= LOCKING;
            end else if (error2 > 0) begin
              phase <= phase > 3'(align_move) ? phase - 3'(align_move) : 3'd0;
            end else begin
              phase <= phase < 3'd7 - 3'(align_move) ? phase + 3'(align_move) : 3'd7;
            end
          end
        end

        LOCKING: begin
          timer <= timer - 1'b1;
          if (pull_in_failed || lost || timer == 0) begin
            slot        <= active;
            timer       <= 11'd2;
            loop_closed <= 1'b0;
            lock_active <= 1'b0;
            state       <= SEARCH_AGAIN;
          end else if (locked) begin
            if (!tdc_tried) begin
              tdc_start <= 1'b1;
              state     <= TDC_MEASURE;
            end else begin
              state <= RUN;
            end
          end
        end

        TDC_MEASURE: begin
          if (lost) begin
            slot        <= active;
            timer       <= 11'd2;
            loop_closed <= 1'b0;
            lock_active <= 1'b0;
            state       <= SEARCH_AGAIN;
          end else if (tdc_done) begin
            tdc_tried <= 1'b1;
            if (tdc_valid) begin
              tdc_measured <= 1'b1;
              tdc_scale    <= 14'(ratio * step64);
            end
            gain_slot   <= '0;
            gain_start  <= 1'b1;
            after_gains <= RUN;
            state       <= GAINS;
          end
        end

        RUN: begin
          if (lost) begin
            slot        <= active;
            timer       <= 11'd2;
            loop_closed <= 1'b0;
            lock_active <= 1'b0;
            state       <= SEARCH_AGAIN;
          end else if (ratio_request != ratio) begin
            if (target_valid) begin
              active    <= target;
              band      <= moved_band;
              load_code <= moved_code;
              state     <= RELOCK;
            end else begin
              active <= target;
              state  <= PARK;
            end
            filter_load <= 1'b1;
            ratio       <= ratio_request;
            restart     <= 1'b1;
            timer       <= 11'd2;
            loop_closed <= 1'b0;
            lock_active <= 1'b0;
          end else if (hop) begin
            hop_pending <= 1'b1;
            filter_load <= 1'b1;
            load_code   <= hop_code;
          end
        end

        // loss of lock: search the active ratio again on the running divider
        SEARCH_AGAIN: begin
          if (timer != 0) begin
            timer <= timer - 1'b1;
            if (timer == 11'd1) search_start <= 1'b1;
          end else begin
            band        <= search_band;
            filter_load <= 1'b1;
            load_code   <= {search_fine, 4'd0};
            if (search_done) begin
              gain_slot   <= '0;
              gain_start  <= 1'b1;
              after_gains <= SELECT;
              state       <= GAINS;
            end
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
