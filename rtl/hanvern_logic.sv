module hanvern_logic #(
  parameter int unsigned BAND     = 8,
  parameter int unsigned FINE     = 32,
  parameter int unsigned FRAC     = 0,
  parameter int unsigned TRIM     = 32,
  parameter int unsigned RSEL     = 0,
  parameter int unsigned RATIO    = 16,
  parameter int unsigned FALLBACK = 0,
  parameter int unsigned CHOP     = 0,
  parameter int unsigned KP_Q8    = 64,
  parameter int unsigned KI_Q12   = 64
) (
  input  logic        ref_clk,
  input  logic        sd_clk,
  input  logic        reset_n,
  input  logic [15:0] tdc,
  input  logic [3:0]  cmp,
  output logic [3:0]  band,
  output logic [5:0]  fine,
  output logic        dither,
  output logic [23:0] trim,
  output logic [7:0]  gate_odd,
  output logic        chop,
  output logic        cmp_en,
  output logic [7:0]  rsel,
  output logic [4:0]  ratio,
  output logic        restart
);

  localparam int unsigned PRESET = FINE * 16 + FRAC;

  logic              ref_reset_n, sd_reset_n;
  logic signed [5:0] error2;
  logic              saturated, saturated_late;
  logic [9:0]        code;
  logic              toggle;

  // restart follows the reset pin without a clock so the testbench sets when the divider starts
  assign restart = !reset_n;

  reset_sync ref_reset (.clk(ref_clk), .reset_n, .sync_reset_n(ref_reset_n));
  reset_sync sd_reset  (.clk(sd_clk),  .reset_n, .sync_reset_n(sd_reset_n));

  // phase path
  tdc_decode decode (
    .ref_clk, .reset_n(ref_reset_n), .tdc, .error2, .saturated, .saturated_late
  );

  loop_filter #(.PRESET(PRESET), .KP_Q8(KP_Q8), .KI_Q12(KI_Q12)) filter (
    .ref_clk, .reset_n(ref_reset_n), .error2, .code, .toggle
  );

  // Hold the preset on the pins through reset without waiting for a clock edge. A simulator that
  // starts with reset_n already low sees no reset edge, so the code register only loads its
  // preset at the first ref_clk edge.
  assign fine = ref_reset_n ? code[9:4] : 6'(FINE);

  sigma_delta #(.PRESET(FRAC)) modulator (
    .sd_clk, .reset_n(sd_reset_n), .fraction(code[3:0]), .toggle, .dither
  );

  // static codes
  always_ff @(posedge ref_clk or negedge ref_reset_n) begin
    if (!ref_reset_n) begin
      gate_odd <= '0;
      cmp_en   <= 1'b0;
    end else begin
      gate_odd <= {8{FALLBACK == 0}};
      cmp_en   <= FALLBACK == 0;
    end
  end

  assign band  = 4'(BAND);
  assign trim  = {4{6'(TRIM)}};
  assign chop  = CHOP != 0;
  assign rsel  = 8'(1) << RSEL;
  assign ratio = 5'(RATIO);

endmodule
