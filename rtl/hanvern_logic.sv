module hanvern_logic #(
  parameter int unsigned CALIBRATE   = 1,
  parameter int unsigned BAND        = 8,
  parameter int unsigned FINE        = 32,
  parameter int unsigned FRAC        = 0,
  parameter int unsigned TRIM        = 32,
  parameter int unsigned RSEL        = 0,
  parameter int unsigned RATIO       = 16,
  parameter int unsigned FALLBACK    = 0,
  parameter int unsigned CHOP        = 0,
  parameter int unsigned KP_Q8       = 64,
  parameter int unsigned KI_Q12      = 64,
  parameter int unsigned KP_UNIT_Q8  = 37,
  parameter int unsigned KI_UNIT_Q12 = 9,
  parameter int unsigned TDC_SCALE   = 10667,
  parameter int          WINDOW_LOG2 = 10
) (
  input  logic        ref_clk,
  input  logic        sd_clk,
  input  logic        stop,
  input  logic        reset_n,
  input  logic [15:0] tdc,
  input  logic [3:0]  cmp,
  input  logic [3:0]  reg_addr,
  input  logic [7:0]  reg_wdata,
  input  logic        reg_write,
  output logic [7:0]  reg_rdata,
  output logic        locked,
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

  // With CALIBRATE at 0 the codes come from the parameters, as the transistor loop bench needs.
  localparam int unsigned PRESET     = CALIBRATE != 0 ? 512 : FINE * 16 + FRAC;
  localparam int unsigned BAND_RESET = CALIBRATE != 0 ? 8 : BAND;
  localparam int unsigned FINE_RESET = CALIBRATE != 0 ? 32 : FINE;

  logic              ref_reset_n, sd_reset_n;
  logic signed [5:0] error2, filter_error;
  logic              saturated, saturated_late;
  logic [9:0]        code;
  logic              toggle;
  logic [11:0]       kp, ki;
  logic              filter_hold, filter_load;
  logic [9:0]        load_code;
  logic [3:0]        band_code, band_sent;
  logic              moving;
  logic [13:0]       word;
  logic              lock_active, lock_restart, lost, pull_in_failed, hop;

  reset_sync ref_reset (.clk(ref_clk), .reset_n, .sync_reset_n(ref_reset_n));
  reset_sync sd_reset  (.clk(sd_clk),  .reset_n, .sync_reset_n(sd_reset_n));

  // phase path
  tdc_decode decode (
    .ref_clk, .reset_n(ref_reset_n), .tdc, .error2, .saturated, .saturated_late
  );

  loop_filter #(.PRESET(PRESET)) filter (
    .ref_clk, .reset_n(ref_reset_n), .error2(filter_error), .kp, .ki, .hold(filter_hold),
    .load(filter_load), .load_code, .code, .moving
  );

  // Band and code cross to sd_clk as one word, with a toggle on any change of either. A band
  // move is seen a cycle late, which is the cycle the filter takes the matching load.
  always_ff @(posedge ref_clk or negedge ref_reset_n) begin
    if (!ref_reset_n) begin
      band_sent <= 4'(BAND_RESET);
      toggle    <= 1'b0;
    end else begin
      band_sent <= band_code;
      if (moving || band_code != band_sent) toggle <= !toggle;
    end
  end

  sigma_delta #(.PRESET(BAND_RESET * 1024 + PRESET)) modulator (
    .sd_clk, .reset_n(sd_reset_n), .word({band_code, code}), .toggle, .held(word), .dither
  );

  // Hold the preset on the pins through reset without waiting for a clock edge. A simulator that
  // starts with reset_n already low sees no reset edge, so the word register only loads its
  // preset at the first sd_clk edge.
  assign band = sd_reset_n ? word[13:10] : 4'(BAND_RESET);
  assign fine = sd_reset_n ? word[9:4] : 6'(FINE_RESET);

  lock_detect lock (
    .ref_clk, .reset_n(ref_reset_n), .active(lock_active), .restart(lock_restart), .hop, .error2,
    .saturated, .locked, .lost, .pull_in_failed
  );

  // registers
  logic [4:0]  ratio_request;
  logic        enable, fallback;
  logic [2:0]  slot;
  logic [1:0]  pair;
  logic        cal_fail, vernier_fail, searched, tdc_measured;
  logic        slot_valid;
  logic [3:0]  slot_band;
  logic [9:0]  slot_code;
  logic [9:0]  slot_step_down, slot_step_up, slot_gain;
  logic [11:0] slot_kp, slot_ki;
  logic [13:0] tdc_scale;
  logic [3:0][5:0] vernier_code;

  regs #(.RATIO(RATIO)) registers (
    .ref_clk, .reset_n(ref_reset_n), .reg_addr, .reg_wdata, .reg_write, .reg_rdata,
    .ratio(ratio_request), .enable, .fallback, .slot, .pair,
    .locked, .cal_fail, .vernier_fail, .searched, .tdc_measured,
    .slot_valid, .slot_band, .slot_code, .slot_step_down, .slot_step_up, .slot_gain, .slot_kp,
    .slot_ki, .pair_trim(trim[6*pair +: 6]), .tdc_scale
  );

  if (CALIBRATE != 0) begin : calibrated
    logic [13:0]       count;
    logic [2:0]        phase, phase_retimed;
    logic              running, vernier_enable, cmp_enable;
    logic signed [5:0] error_offset;

    frequency_counter counter (
      .stop, .ref_clk, .reset_n, .ref_reset_n, .count
    );

    sequencer #(
      .KP_UNIT_Q8(KP_UNIT_Q8), .KI_UNIT_Q12(KI_UNIT_Q12), .TDC_SCALE(TDC_SCALE),
      .WINDOW_LOG2(WINDOW_LOG2)
    ) control (
      .ref_clk, .reset_n(ref_reset_n), .enable, .ratio_request, .count,
      .error2, .saturated, .locked, .lost, .pull_in_failed, .code, .hop,
      .band(band_code), .ratio, .restart, .retimer_phase(phase), .filter_load, .load_code,
      .filter_hold, .error_offset,
      .kp, .ki, .lock_active, .lock_restart, .running, .cal_fail, .tdc_measured, .tdc_scale,
      .reg_slot(slot), .slot_valid, .slot_band, .slot_code, .slot_step_down, .slot_step_up,
      .slot_gain, .slot_kp, .slot_ki
    );

    assign filter_error = error2 + error_offset;

    vernier trims (
      .ref_clk, .reset_n(ref_reset_n), .enable(vernier_enable), .cmp, .code(vernier_code), .chop,
      .searched, .vernier_fail
    );

    mode_switch mode (
      .ref_clk, .reset_n(ref_reset_n), .fallback, .running, .searched, .code(vernier_code),
      .vernier_enable, .gate_odd, .trim
    );

    // The retimer select and the comparator strobe enable move on the falling reference edge,
    // half a cycle away from the divider edge that the retimer samples.
    always_ff @(negedge ref_clk or negedge ref_reset_n) begin
      if (!ref_reset_n) begin
        phase_retimed <= 3'd4;
        cmp_enable    <= 1'b0;
      end else begin
        phase_retimed <= phase;
        cmp_enable    <= vernier_enable;
      end
    end

    assign rsel   = 8'(1) << phase_retimed;
    assign cmp_en = cmp_enable;
  end else begin : preset
    logic [7:0] gate_held;
    logic       cmp_held;

    // restart follows the reset pin without a clock so the testbench sets when the divider starts
    assign restart        = !reset_n;
    assign filter_error   = error2;
    assign kp             = 12'(KP_Q8);
    assign ki             = 12'(KI_Q12);
    assign filter_hold    = 1'b0;
    assign filter_load    = 1'b0;
    assign load_code      = 10'(PRESET);
    assign band_code      = 4'(BAND);
    assign lock_active    = 1'b1;
    assign lock_restart   = 1'b0;
    assign hop            = 1'b0;
    assign cal_fail       = 1'b0;
    assign vernier_fail   = 1'b0;
    assign searched       = 1'b0;
    assign tdc_measured   = 1'b0;
    assign tdc_scale      = 14'(TDC_SCALE);
    assign slot_valid     = 1'b0;
    assign slot_band      = 4'(BAND);
    assign slot_code      = 10'(PRESET);
    assign slot_step_down = '0;
    assign slot_step_up   = '0;
    assign slot_gain      = '0;
    assign slot_kp        = 12'(KP_Q8);
    assign slot_ki        = 12'(KI_Q12);
    assign vernier_code   = {4{6'(TRIM)}};

    // static codes
    always_ff @(posedge ref_clk or negedge ref_reset_n) begin
      if (!ref_reset_n) begin
        gate_held <= '0;
        cmp_held  <= 1'b0;
      end else begin
        gate_held <= {8{FALLBACK == 0}};
        cmp_held  <= FALLBACK == 0;
      end
    end

    assign gate_odd = gate_held;
    assign cmp_en   = cmp_held;
    assign trim     = {4{6'(TRIM)}};
    assign chop     = CHOP != 0;
    assign rsel     = 8'(1) << RSEL;
    assign ratio    = 5'(RATIO);
  end

endmodule
