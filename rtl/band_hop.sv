module band_hop #(
  parameter int WINDOW_LOG2 = 10
) (
  input  logic       ref_clk,
  input  logic       reset_n,
  input  logic       enable,
  input  logic [9:0] code,
  input  logic [3:0] band,
  input  logic [3:0] stored_band,
  input  logic [9:0] step_down,
  input  logic [9:0] step_up,
  input  logic [9:0] gain32,
  output logic       hop,
  output logic [3:0] hop_band,
  output logic [9:0] hop_code
);

  // Hop at 6 codes from either end and only when the landing code lies at least 8 codes inside
  // the opposite threshold, so the hop never undoes itself. The widest step, about 42 codes from
  // band 2 to band 1 at ss, still leaves that margin.
  localparam logic [5:0] LOW  = 6'd6;
  localparam logic [5:0] HIGH = 6'd58;
  localparam int         HOLD = 64;

  logic [6:0]          quiet;
  logic                back_up, back_down;
  logic [9:0]          up_step, down_step;
  logic signed [11:0]  offset, up_q4, down_q4, up_base, down_base;
  logic signed [11:0]  up_landing, down_landing;
  logic signed [31:0]  up_bend, down_bend, gain_wide;
  logic                want_faster, want_slower;

  // Steps are measured at mid code in codes of the stored band, toward its slower (step_down)
  // and its faster neighbour (step_up). The fine gain scales with the band, so a landing code x
  // from mid is bent by g x S for a step in codes of the landing band, and by g (x -+ S) S for a
  // step in codes of the band left, with g = gain32 / 2^(WINDOW_LOG2 + 7) per lsb. A hop back to
  // the stored band crosses a measured pair from its far side. A pair that was not measured
  // takes the step of the same direction, or the other one at band 0 or 15.
  assign back_up    = 5'(band) == 5'(stored_band) + 5'd1;
  assign back_down  = 5'(band) + 5'd1 == 5'(stored_band);
  assign up_step    = back_up ? step_down : (step_up != 0 ? step_up : step_down);
  assign down_step  = back_down ? step_up : (step_down != 0 ? step_down : step_up);
  assign offset     = 12'(code) - 12'sd512;
  assign up_q4      = signed'(12'(up_step));
  assign down_q4    = signed'(12'(down_step));
  assign up_base    = back_up ? offset : offset - up_q4;
  assign down_base  = back_down ? offset : offset + down_q4;
  assign gain_wide  = signed'(32'(gain32));
  assign up_bend    = (32'(up_base) * signed'(32'(up_step)) * gain_wide) >>> (WINDOW_LOG2 + 11);
  assign down_bend  = (32'(down_base) * signed'(32'(down_step)) * gain_wide) >>> (WINDOW_LOG2 + 11);
  assign up_landing   = 12'(code) - up_q4 - 12'(up_bend);
  assign down_landing = 12'(code) + down_q4 + 12'(down_bend);
  assign want_faster  = code[9:4] >= HIGH && band != 0
                        && up_landing >= signed'(12'(LOW + 6'd8) * 16);
  assign want_slower  = code[9:4] < LOW && band != 4'd15
                        && down_landing < signed'(12'(HIGH - 6'd8) * 16);

  always_ff @(posedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      quiet    <= '0;
      hop      <= 1'b0;
      hop_band <= '0;
      hop_code <= '0;
    end else begin
      hop <= 1'b0;
      if (!enable) begin
        quiet <= 7'(HOLD);
      end else if (quiet != 0) begin
        quiet <= quiet - 1'b1;
      end else if (want_faster || want_slower) begin
        // a lower band is faster, so the fine code drops by the band step
        hop      <= 1'b1;
        hop_band <= want_faster ? band - 1'b1 : band + 1'b1;
        hop_code <= want_faster ? 10'(up_landing) : 10'(down_landing);
        quiet    <= 7'(HOLD);
      end
    end
  end

endmodule
