`timescale 1ps / 1fs

module model_bench;

  import model_corner::*;

  localparam real REF_PERIOD   = 4000.0;
  localparam int  SETTLE_LIMIT = 150000;
  localparam int  EDGES        = 1000;
  localparam int  STEP_CYCLES  = 160;
  localparam int  STEPS        = 256;
  localparam int  PULL_IN_LIMIT = 60000;
  localparam int  DRIFT_CYCLES = 100000;
  localparam int  DRIFT_HOLD   = 2000;

  // reference; a phase step delays the next falling edge and every edge after it
  logic ref_clk = 1'b0;
  real  pending_shift = 0.0;
  real  reference_shift = 0.0;

  always begin
    #(REF_PERIOD / 2.0);
    ref_clk = 1'b1;
    #(REF_PERIOD / 2.0 + pending_shift);
    reference_shift += pending_shift;
    pending_shift = 0.0;
    ref_clk = 1'b0;
  end

  // pins
  logic        reset_n = 1'b0;
  logic [3:0]  reg_addr = '0;
  logic [7:0]  reg_wdata = '0;
  logic        reg_write = 1'b0;
  logic [7:0]  reg_rdata;
  logic        locked;
  logic [3:0]  band;
  logic [5:0]  fine;
  logic        dither;
  logic [23:0] trim;
  logic [7:0]  gate_odd;
  logic        chop, cmp_en, restart;
  logic [7:0]  rsel;
  logic [4:0]  ratio;
  logic [15:0] tdc;
  logic [3:0]  cmp;
  logic        dco, sd_clk, divider_out, stop;

  // corner tables, the band table moved with the temperature in the drift case
  real scale = 1.0;
  real temperature = CORNER_C;
  real band_low [16];
  real band_high [16];
  real fine_code [6];
  real fine_shape [6];
  real pair_offset [4];
  real comparator_offset [4];
  logic [3:0] stuck = '0;

  initial begin
    for (int b = 0; b < 16; b++) begin
      band_low[b]  = BAND_LOW_HZ[b];
      band_high[b] = BAND_HIGH_HZ[b];
    end
    for (int k = 0; k < 6; k++) begin
      fine_code[k]  = FINE_CODE[k];
      fine_shape[k] = FINE_SHAPE[k];
    end
    for (int s = 0; s < 4; s++) begin
      pair_offset[s]       = PAIR_OFFSET_PS[s];
      comparator_offset[s] = COMPARATOR_OFFSET_PS[s];
    end
  end

  real frequency, period;
  real pair_error [4];
  int  tdc_level;
  int  dco_violations, divider_violations, tdc_violations, sub_line_violations;

  hanvern_logic #(.CALIBRATE(1)) dut (
    .ref_clk, .sd_clk, .stop, .reset_n, .tdc, .cmp, .reg_addr, .reg_wdata, .reg_write, .reg_rdata,
    .locked, .band, .fine, .dither, .trim, .gate_odd, .chop, .cmp_en, .rsel, .ratio, .restart
  );

  dco_model oscillator (
    .band, .fine, .dither, .band_low, .band_high, .fine_code, .fine_shape, .scale, .dco, .frequency, .period,
    .violations(dco_violations)
  );

  divider_model #(.DELAY(DIVIDER_DELAY_PS)) divider (
    .dco, .period, .ratio, .restart, .rsel, .sd_clk, .divider_out, .stop,
    .violations(divider_violations)
  );

  tdc_model #(.LSB(TDC_LSB_PS), .REF_PERIOD(REF_PERIOD)) converter (
    .ref_clk, .stop, .tdc, .level(tdc_level), .violations(tdc_violations)
  );

  sub_line_model #(.TRIM_STEP(TRIM_STEP_PS)) sub_line (
    .ref_clk, .trim, .chop, .cmp_en, .pair_offset, .comparator_offset, .stuck, .cmp, .pair_error,
    .violations(sub_line_violations)
  );

  // stop edge against the latest reference edge, unquantised
  realtime last_reference;
  real     edge_error;
  int      episode = 0;
  bit      log_edges = 1'b0;

  always @(posedge ref_clk) last_reference = $realtime;

  always @(posedge stop) begin
    edge_error = real'($realtime - last_reference);
    if (edge_error > REF_PERIOD / 2.0) edge_error -= REF_PERIOD;
    if (log_edges)
      $display("@edge %0d %0.3f %0.4f %0.3f", episode, real'($realtime), edge_error, reference_shift);
  end

  task automatic fail(input string why);
    $display("@fail %0d", episode);
    $display("model bench: %s", why);
    $display("@violations %0d", dco_violations + divider_violations + tdc_violations + sub_line_violations);
    $finish;
  endtask

  task automatic write_register(input logic [3:0] address, input logic [7:0] data);
    @(negedge ref_clk);
    reg_addr  = address;
    reg_wdata = data;
    reg_write = 1'b1;
    @(negedge ref_clk);
    reg_write = 1'b0;
  endtask

  task automatic read_register(input logic [3:0] address, output logic [7:0] data);
    @(negedge ref_clk);
    reg_addr = address;
    #1;
    data = reg_rdata;
  endtask

  // band table at a temperature, interpolated between the tables at the two ends
  task automatic band_table_at(input real celsius);
    real x;
    x = (celsius - real'(COLD_C)) / real'(HOT_C - COLD_C);
    temperature = celsius;
    for (int b = 0; b < 16; b++) begin
      band_low[b]  = BAND_LOW_COLD_HZ[b] + x * (BAND_LOW_HOT_HZ[b] - BAND_LOW_COLD_HZ[b]);
      band_high[b] = BAND_HIGH_COLD_HZ[b] + x * (BAND_HIGH_HOT_HZ[b] - BAND_HIGH_COLD_HZ[b]);
    end
  endtask

  task automatic wait_locked(input int limit, output int cycles);
    cycles = 0;
    while (!locked && cycles < limit) begin
      @(posedge ref_clk);
      cycles++;
    end
  endtask

  // cold start at 16 with the vernier logged from its first strobe until after the gates open
  task automatic cold_start();
    int cycles;
    logic [7:0] status;
    write_register(4'd0, 8'd16);
    write_register(4'd1, 8'h01);
    cycles = 0;
    while (!cmp_en && cycles < SETTLE_LIMIT) begin
      @(posedge ref_clk);
      cycles++;
    end
    if (!cmp_en) fail("no comparator strobe after the cold start");
    $display("@vernier %0.3f", real'($realtime));
    while (gate_odd != 8'hff && cycles < SETTLE_LIMIT) begin
      $display("@trim %0.3f %0.4f %0.4f %0.4f %0.4f", real'($realtime),
               pair_error[0], pair_error[1], pair_error[2], pair_error[3]);
      @(posedge ref_clk);
      cycles++;
    end
    if (gate_odd != 8'hff) fail("odd gates still closed after the cold start");
    read_register(4'd2, status);
    $display("@open %0.3f %0d", real'($realtime), status[2]);
    $display("@tdc_step %0d %0d %0d", dut.tdc_scale, ratio, status[5]);
    repeat (100) begin
      $display("@trim %0.3f %0.4f %0.4f %0.4f %0.4f", real'($realtime),
               pair_error[0], pair_error[1], pair_error[2], pair_error[3]);
      @(posedge ref_clk);
    end
    if (!locked) fail("not locked after the vernier");
  endtask

  // Reference phase steps of alternating sign. The hold time varies from step to step so that the
  // steps do not fall on one phase of the dither and the limit cycle.
  task automatic phase_steps();
    repeat (STEP_CYCLES) @(posedge ref_clk);
    for (int k = 0; k < STEPS; k++) begin
      episode++;
      log_edges = 1'b1;
      $display("@step %0d %0.3f", episode, STEP_PS * (k % 2 == 0 ? 1.0 : -1.0));
      repeat (20) @(posedge ref_clk);
      @(negedge ref_clk);
      pending_shift = STEP_PS * (k % 2 == 0 ? 1.0 : -1.0);
      repeat (STEP_CYCLES + (k * 7) % 23) @(posedge ref_clk);
      log_edges = 1'b0;
      if (!locked) fail("lock lost in the phase steps");
    end
  endtask

  // one ratio change, logged for EDGES reference cycles; a change that does not lock is marked
  // and the changes go on
  task automatic change_ratio(input int target);
    int old;
    old = int'(ratio);
    episode++;
    log_edges = 1'b1;
    @(negedge ref_clk);
    $display("@change %0d %0.3f %0d %0d", episode, real'($realtime), old, target);
    write_register(4'd0, 8'(target));
    repeat (EDGES) @(posedge ref_clk);
    log_edges = 1'b0;
    if (!locked || ratio != 5'(target)) $display("@nolock %0d", episode);
  endtask

  // every ordered pair of ratios 12 to 16
  task automatic ratio_changes();
    for (int from = 12; from <= 16; from++)
      for (int to = 12; to <= 16; to++)
        if (to != from) begin
          if (int'(ratio) != from) change_ratio(from);
          change_ratio(to);
        end
    if (int'(ratio) != 16) change_ratio(16);
  endtask

  // a 1% frequency step in lock, pulled in through loss of lock and band search
  task automatic pull_in();
    int cycles;
    bit dropped;
    realtime start;
    repeat (200) @(posedge ref_clk);
    start = $realtime;
    scale = 1.01;
    cycles = 0;
    while (locked && cycles < 200) begin
      @(posedge ref_clk);
      cycles++;
    end
    dropped = !locked;
    wait_locked(PULL_IN_LIMIT, cycles);
    if (!locked) fail("no lock within 60000 cycles of a 1% frequency step");
    repeat (200) @(posedge ref_clk);
    if (!locked) fail("lock not held after the pull-in");
    $display("@pull_in %0.3f %0d %0d", real'($realtime - start) - 200.0 * REF_PERIOD, band, dropped);
  endtask

  // drift counters, armed once the ratio has locked
  bit         watching = 1'b0;
  int         calibrated_c, losses, hops, saturated_cycles;
  logic [3:0] lowest_band, highest_band, hopped_from, last_band;

  always @(negedge locked)
    if (watching) begin
      losses++;
      $display("@drift_loss %0d %0d %0d %0d %0.2f", calibrated_c, ratio, band, hopped_from, temperature);
    end

  always @(posedge locked) hopped_from = band;

  always @(band) begin
    if (watching && locked) begin
      hops++;
      hopped_from = last_band;
      if (band < lowest_band) lowest_band = band;
      if (band > highest_band) highest_band = band;
    end
    last_band = band;
  end

  always @(negedge ref_clk)
    if (watching && locked && (tdc_level == 0 || tdc_level == 16)) saturated_cycles++;

  // the band table from one end to the other over DRIFT_CYCLES reference cycles
  task automatic drift(input int from_c, input int to_c);
    for (int k = 1; k <= DRIFT_CYCLES; k++) begin
      @(posedge ref_clk);
      band_table_at(real'(from_c) + real'(to_c - from_c) * real'(k) / real'(DRIFT_CYCLES));
    end
    repeat (DRIFT_HOLD) @(posedge ref_clk);
  endtask

  // Every ratio is calibrated from enable at one end of the temperature range, then each in
  // turn is locked and carried to the other end and back. The band table is the only part of
  // the models that moves.
  task automatic drift_case(input int from_c, input int to_c);
    int cycles;
    logic [3:0] start_band;
    write_register(4'd1, 8'h00);
    scale = 1.0;
    band_table_at(real'(from_c));
    repeat (4) @(posedge ref_clk);
    write_register(4'd1, 8'h01);
    wait_locked(SETTLE_LIMIT, cycles);
    if (!locked) fail($sformatf("no lock after calibration at %0d C", from_c));
    calibrated_c = from_c;
    for (int target = 12; target <= 16; target++) begin
      write_register(4'd0, 8'(target));
      repeat (4) @(posedge ref_clk);
      wait_locked(PULL_IN_LIMIT, cycles);
      if (!locked || ratio != 5'(target))
        fail($sformatf("no lock at ratio %0d before the drift from %0d C", target, from_c));
      losses           = 0;
      hops             = 0;
      saturated_cycles = 0;
      start_band       = band;
      lowest_band      = band;
      highest_band     = band;
      hopped_from      = band;
      watching         = 1'b1;
      drift(from_c, to_c);
      drift(to_c, from_c);
      watching = 1'b0;
      $display("@drift %0d %0d %0d %0d %0d %0d %0d %0d %0d", from_c, target, start_band, lowest_band,
               highest_band, hops, losses, saturated_cycles, locked);
    end
  endtask

  initial begin
    repeat (8) @(posedge ref_clk);
    #(REF_PERIOD / 4.0);
    reset_n = 1'b1;
    repeat (4) @(posedge ref_clk);
    cold_start();
    phase_steps();
    ratio_changes();
    pull_in();
    drift_case(HOT_C, COLD_C);
    drift_case(COLD_C, HOT_C);
    $display("@violations %0d", dco_violations + divider_violations + tdc_violations + sub_line_violations);
    $display("@done");
    $finish;
  end

endmodule
