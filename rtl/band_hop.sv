module band_hop (
  input  logic       ref_clk,
  input  logic       reset_n,
  input  logic       enable,
  input  logic [9:0] code,
  input  logic [3:0] band,
  input  logic [7:0] step,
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
  logic signed [11:0]  up_landing, down_landing;
  logic                want_faster, want_slower;

  assign up_landing   = 12'(code) - 12'(step) * 16;
  assign down_landing = 12'(code) + 12'(step) * 16;
  assign want_faster  = code[9:4] >= HIGH && band != 0
                        && up_landing >= 12'(LOW + 6'd8) * 16;
  assign want_slower  = code[9:4] < LOW && band != 4'd15
                        && down_landing < 12'(HIGH - 6'd8) * 16;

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
