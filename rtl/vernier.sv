module vernier #(
  parameter int unsigned CALIBRATE = 1,
  parameter int unsigned TRIM      = 32,
  parameter int          SETTLE    = 4,
  parameter int          TRACK     = 8,
  parameter int          DEAD_BAND = 4
) (
  input  logic           ref_clk,
  input  logic           reset_n,
  input  logic           enable,
  input  logic [3:0]     cmp,
  output logic [3:0][5:0] code,
  output logic           chop,
  output logic           searched,
  output logic           vernier_fail
);

  // With CALIBRATE at 0 the pairs start tracking from TRIM without a search, as the transistor
  // sense bench needs.
  localparam logic [5:0] START = CALIBRATE != 0 ? 6'd32 : 6'(TRIM);

  typedef enum logic [1:0] {IDLE, SEARCH, TRACKING} state_t;

  state_t          state;
  logic [2:0]      bit_index;
  logic [3:0]      timer;
  logic [3:0][5:0] result, first;
  logic [3:0][3:0] score;
  logic [3:0]      late, near_rail;
  logic [3:0][5:0] kept, tracked;
  logic [3:0][3:0] next_score;
  logic [3:0]      cmp_meta, cmp_sync;

  // The comparators strobe on the ring, asynchronous to ref_clk, so every decision reads the
  // second flop. SETTLE and TRACK each span more than the two cycles of latency.
  always_ff @(posedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      cmp_meta <= '0;
      cmp_sync <= '0;
    end else begin
      cmp_meta <= cmp;
      cmp_sync <= cmp_meta;
    end
  end

  // A set comparator bit with chop low means the replica edge came first, so the pair is early
  // and needs a higher code. The chopper swaps the inputs, so the sense flips with it.
  assign late = chop ? cmp_sync : ~cmp_sync;

  function automatic logic railed(input logic [5:0] value);
    return value <= 6'd2 || value >= 6'd61;
  endfunction

  // code kept by the present step, and a final code within 2 of a rail in either polarity
  always_comb begin
    for (int s = 0; s < 4; s++) begin
      logic [6:0] mean;
      kept[s]      = late[s] ? result[s] : code[s];
      mean         = (7'(first[s]) + 7'(kept[s]) + 7'd1) >> 1;
      near_rail[s] = railed(first[s]) || railed(kept[s]) || railed(6'(mean));
    end
  end

  // tracking: a code step once the score of one pair reaches the dead band
  always_comb begin
    for (int s = 0; s < 4; s++) begin
      logic signed [3:0] score_next;
      score_next = signed'(score[s]) + (late[s] ? -4'sd1 : 4'sd1);
      tracked[s] = code[s];
      if (score_next >= 4'(DEAD_BAND)) begin
        if (code[s] != 6'd63) tracked[s] = code[s] + 1'b1;
        score_next = '0;
      end else if (score_next <= -4'(DEAD_BAND)) begin
        if (code[s] != 6'd0) tracked[s] = code[s] - 1'b1;
        score_next = '0;
      end
      next_score[s] = score_next;
    end
  end

  always_ff @(posedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      state        <= IDLE;
      bit_index    <= '0;
      timer        <= '0;
      result       <= '0;
      first        <= '0;
      score        <= '0;
      code         <= {4{START}};
      chop         <= 1'b0;
      searched     <= CALIBRATE == 0;
      vernier_fail <= 1'b0;
    end else begin
      case (state)
        IDLE: if (enable) begin
          if (searched) begin
            state <= TRACKING;
            timer <= 4'(TRACK);
            score <= '0;
          end else begin
            state     <= SEARCH;
            chop      <= 1'b0;
            bit_index <= 3'd5;
            result    <= '0;
            code      <= {4{6'd32}};
            timer     <= 4'(SETTLE);
          end
        end

        // six-step binary search in each chopper polarity
        SEARCH: if (!enable) begin
          state <= IDLE;
          chop  <= 1'b0;
        end else begin
          timer <= timer - 1'b1;
          if (timer == 0) begin
            for (int s = 0; s < 4; s++) begin
              result[s] <= kept[s];
              if (bit_index != 0) code[s] <= kept[s] | (6'd1 << (bit_index - 1'b1));
            end
            timer <= 4'(SETTLE);
            if (bit_index != 0) begin
              bit_index <= bit_index - 1'b1;
            end else if (!chop) begin
              first     <= kept;
              chop      <= 1'b1;
              bit_index <= 3'd5;
              result    <= '0;
              code      <= {4{6'd32}};
            end else begin
              for (int s = 0; s < 4; s++) code[s] <= 6'((7'(first[s]) + 7'(kept[s]) + 7'd1) >> 1);
              result       <= kept;
              vernier_fail <= |near_rail;
              chop     <= 1'b0;
              searched <= 1'b1;
              score    <= '0;
              timer    <= 4'(TRACK);
              state    <= TRACKING;
            end
          end
        end

        // chopper swapped at every decision, so an offset inside the dead band cancels
        TRACKING: if (!enable) begin
          state <= IDLE;
        end else begin
          timer <= timer - 1'b1;
          if (timer == 0) begin
            timer <= 4'(TRACK);
            chop  <= !chop;
            code  <= tracked;
            score <= next_score;
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
