module band_hop #(
  parameter int WINDOW_LOG2 = 10
) (
  input  logic       ref_clk,
  input  logic       reset_n,
  input  logic       enable,
  input  logic [9:0] code,
  input  logic [3:0] band,
  input  logic [9:0] step,
  input  logic [9:0] gain32,
  output logic       hop,
  output logic [3:0] hop_band,
  output logic [9:0] hop_code
);

  // Hop at 8 codes from either end and only when the landing code lies at least 8 codes inside
  // the opposite threshold, so the hop never undoes itself.
  localparam logic [5:0] LOW  = 6'd8;
  localparam logic [5:0] HIGH = 6'd56;
  localparam int         HOLD = 64;

  logic [6:0]          quiet;
  logic signed [11:0]  up_landing, down_landing, offset, step_q4;
  logic signed [31:0]  step_wide, gain_wide;
  logic signed [31:0]  up_bend, down_bend;
  logic                want_faster, want_slower;

  // The band step (in 1/16 lsb) is measured toward the slower neighbour at mid code. Away from
  // mid code the fine gain scales with the band, so the landing code is bent by g x S, with
  // g = gain32 / 2^(WINDOW_LOG2 + 7) per lsb and x the code from mid.
  assign offset       = 12'(code) - 12'sd512;
  assign step_q4      = signed'(12'(step));
  assign step_wide    = signed'(32'(step));
  assign gain_wide    = signed'(32'(gain32));
  assign up_bend      = (32'(offset) * step_wide * gain_wide) >>> (WINDOW_LOG2 + 11);
  assign down_bend    = (32'(offset + step_q4) * step_wide * gain_wide) >>> (WINDOW_LOG2 + 11);
  assign up_landing   = 12'(code) - step_q4 - 12'(up_bend);
  assign down_landing = 12'(code) + step_q4 + 12'(down_bend);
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
