`timescale 1ps / 1fs

module logic_bench;

  localparam real REF_PERIOD = 4000.0;
  localparam real TDC_LSB    = 6.0;
  localparam real TRIM_STEP  = 0.44;

  // reference and pins
  logic        ref_clk = 1'b0;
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

  // model settings changed by the cases
  real        scale = 1.0;
  real        taper = 0.0;
  real        pair_offset [4];
  real        comparator_offset [4];
  logic [3:0] stuck = '0;

  real frequency, period;
  real pair_error [4];
  int  tdc_level;
  int  oscillator_violations, divider_violations, tdc_violations, sub_line_violations;

  always #(REF_PERIOD / 2.0) ref_clk = !ref_clk;

  hanvern_logic #(.CALIBRATE(1)) dut (
    .ref_clk, .sd_clk, .stop, .reset_n, .tdc, .cmp, .reg_addr, .reg_wdata, .reg_write, .reg_rdata,
    .locked, .band, .fine, .dither, .trim, .gate_odd, .chop, .cmp_en, .rsel, .ratio, .restart
  );

  oscillator_model oscillator (
    .band, .fine, .dither, .scale, .taper, .dco, .frequency, .period, .violations(oscillator_violations)
  );

  divider_model divider (
    .dco, .period, .ratio, .restart, .rsel, .sd_clk, .divider_out, .stop,
    .violations(divider_violations)
  );

  tdc_model #(.LSB(TDC_LSB), .REF_PERIOD(REF_PERIOD)) converter (
    .ref_clk, .stop, .tdc, .level(tdc_level), .violations(tdc_violations)
  );

  sub_line_model #(.TRIM_STEP(TRIM_STEP)) sub_line (
    .ref_clk, .trim, .chop, .cmp_en, .pair_offset, .comparator_offset, .stuck, .cmp, .pair_error,
    .violations(sub_line_violations)
  );

  // bookkeeping
  int failures = 0;
  int cases = 0;
  int case_failures;
  int losses = 0;
  int hops = 0;
  logic [3:0] last_band;

  always @(negedge locked) if (reset_n) losses++;

  bit trace = 1'b0;
  initial trace = $test$plusargs("trace");
  always @(dut.calibrated.control.state)
    if (trace) $display("%0t state %s band %0d code %0d tdc %0d", $time,
                        dut.calibrated.control.state.name(), band, dut.code, tdc_level);

  int saturated_in_lock = 0;
  int lowest_in_lock = 16;
  int highest_in_lock = 0;
  int hops_up = 0;
  int hops_down = 0;

  always @(posedge ref_clk) begin
    if (locked && band != last_band) hops++;
    if (locked && band < last_band) hops_up++;
    if (locked && band > last_band) hops_down++;
    if (locked && (tdc_level == 0 || tdc_level == 16)) saturated_in_lock++;
    if (locked && tdc_level < lowest_in_lock) lowest_in_lock = tdc_level;
    if (locked && tdc_level > highest_in_lock) highest_in_lock = tdc_level;
    last_band <= band;
  end

  // Across an integer carry the fine pins and the dither must move together, so over the four
  // sd_clk edges after the reference edge their sum stays within one lsb of the codes in force.
  bit watch_carries = 1'b0;
  int carries_up, carries_down, carry_misses;

  task automatic check_carry(input logic [9:0] from_code, input logic [9:0] to_code);
    int sum16, low16, high16;
    sum16 = 0;
    repeat (4) begin
      @(negedge sd_clk);
      sum16 += 16 * (int'(fine) + int'(dither));
    end
    low16  = 4 * int'(from_code < to_code ? from_code : to_code) - 16;
    high16 = 4 * int'(from_code < to_code ? to_code : from_code) + 16;
    if (sum16 < low16 || sum16 > high16) begin
      carry_misses++;
      $display("  carry %0d.%0d to %0d.%0d: pins summed %0.2f over 4 sd_clk edges, allowed %0.2f to %0.2f",
               from_code[9:4], from_code[3:0], to_code[9:4], to_code[3:0],
               sum16 / 16.0, low16 / 16.0, high16 / 16.0);
    end
  endtask

  always @(posedge ref_clk) begin
    logic [9:0] from_code, to_code;
    int         distance;
    from_code = dut.code;
    #1;
    to_code  = dut.code;
    distance = int'(to_code) - int'(from_code);
    if (watch_carries && from_code[9:4] != to_code[9:4] && distance > -16 && distance < 16) begin
      if (distance > 0) carries_up++;
      else              carries_down++;
      fork
        check_carry(from_code, to_code);
      join_none
    end
  end

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      case_failures++;
      $display("  fail: %s", what);
    end
  endtask

  task automatic begin_case(input string name);
    $display("case %s", name);
    case_failures = 0;
    scale = 1.0;
    taper = 0.0;
    stuck = '0;
    pair_offset       = '{3.0, -2.0, 5.5, -4.5};
    comparator_offset = '{1.5, -2.0, 0.8, -1.2};
    reset_n = 1'b0;
    reg_write = 1'b0;
    repeat (8) @(posedge ref_clk);
    #(REF_PERIOD / 4.0);
    reset_n = 1'b1;
    repeat (4) @(posedge ref_clk);
    losses = 0;
    hops   = 0;
  endtask

  task automatic end_case(input string name);
    int violations;
    violations = oscillator_violations + divider_violations + tdc_violations + sub_line_violations;
    check(violations == 0, $sformatf("%0d model assertions fired", violations));
    oscillator.violations = 0;
    divider.violations    = 0;
    converter.violations  = 0;
    sub_line.violations   = 0;
    cases++;
    failures += case_failures;
    $display("case %s %s (%0d failed checks)", name, case_failures == 0 ? "pass" : "FAIL", case_failures);
  endtask

  // register access on ref_clk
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

  // wait for lock with the odd gates open, at most limit reference cycles
  task automatic wait_settled(input int limit, output int cycles);
    cycles = 0;
    while (!(locked && gate_odd == 8'hff) && cycles < limit) begin
      @(posedge ref_clk);
      cycles++;
    end
  endtask

  task automatic wait_locked(input int limit, output int cycles);
    cycles = 0;
    while (!locked && cycles < limit) begin
      @(posedge ref_clk);
      cycles++;
    end
  endtask

  // mean stop period and the tdc levels over a number of reference cycles
  realtime last_stop;
  always @(posedge stop) last_stop = $realtime;

  task automatic observe(input int count, output real mean_period, output int lowest, output int highest);
    realtime first;
    @(posedge ref_clk);
    first   = last_stop;
    lowest  = 16;
    highest = 0;
    repeat (count) begin
      @(posedge ref_clk);
      if (tdc_level < lowest)  lowest = tdc_level;
      if (tdc_level > highest) highest = tdc_level;
    end
    mean_period = real'(last_stop - first) / count;
  endtask

  // a loop in phase lock keeps the mean stop period on the reference within the tdc span
  task automatic check_lock(input int target_ratio, input string when);
    real mean_period, error;
    int  lowest, highest;
    observe(200, mean_period, lowest, highest);
    error = (REF_PERIOD / mean_period - 1.0) * 100.0;
    check(locked, {"locked ", when});
    check(ratio == 5'(target_ratio), $sformatf("ratio %0d %s", ratio, when));
    check(error < 0.01 && error > -0.01, $sformatf("frequency error %0.4f%% %s", error, when));
    check(lowest >= 4 && highest <= 11, $sformatf("tdc levels %0d to %0d %s", lowest, highest, when));
  endtask

  task automatic check_trims();
    for (int s = 0; s < 4; s++)
      check(pair_error[s] < 1.0 && pair_error[s] > -1.0,
            $sformatf("pair %0d left %0.2f ps at trim %0d", s, pair_error[s], trim[6*s +: 6]));
  endtask

  task automatic cold_start(input int target_ratio, input int limit, output int cycles);
    write_register(4'd0, 8'(target_ratio));
    write_register(4'd1, 8'h01);
    wait_settled(limit, cycles);
  endtask

  // cases
  task automatic cold_start_case(input int target_ratio);
    int cycles;
    logic [7:0] status, value;
    real scale_error;
    cold_start(target_ratio, 120000, cycles);
    $display("  settled after %0d cycles", cycles);
    check(cycles < 120000, "lock with gates open within 120000 cycles");
    check_lock(target_ratio, "after cold start");
    check_trims();
    read_register(4'd2, status);
    check(status[1] == 1'b0, "cal_fail clear");
    check(status[2] == 1'b0, "vernier_fail clear");
    check(status[5] == 1'b1, "tdc step measured");
    for (int slot = 0; slot < 5; slot++) begin
      write_register(4'd3, 8'(slot));
      read_register(4'd4, value);
      check(value[7], $sformatf("ratio %0d calibrated", slot + 12));
    end
    // tdc_scale is 16 / (f_ref lsb), read as its top eight bits
    read_register(4'd11, value);
    check(value >= 8'd158 && value <= 8'd175, $sformatf("tdc scale %0d against 166", value));
    scale_error = (real'(dut.tdc_scale) * 250.0e6 * TDC_LSB / 16.0e12 - 1.0) * 100.0;
    $display("  tdc scale %0d, %0.2f%% from the model's step", dut.tdc_scale, scale_error);
    check(scale_error < 3.0 && scale_error > -3.0,
          $sformatf("tdc step %0.2f%% from the model's", scale_error));
    check(losses == 0, "no loss of lock");
  endtask

  task automatic ratio_change_case();
    int cycles;
    cold_start(16, 120000, cycles);
    check(cycles < 120000, "first lock");
    // drift 0.4% start_band the change, so the stored codes need the shift
    for (int step = 0; step < 400; step++) begin
      scale = 1.0 + 0.004 * step / 400.0;
      @(posedge ref_clk);
    end
    repeat (200) @(posedge ref_clk);
    losses = 0;
    write_register(4'd0, 8'd13);
    cycles = 0;
    while (locked && cycles < 10) begin
      @(posedge ref_clk);
      cycles++;
    end
    check(!locked, "lock dropped for the relock");
    wait_locked(2000, cycles);
    $display("  relocked to 13 after %0d cycles", cycles);
    check(cycles < 250, $sformatf("relock in %0d cycles, under 250 (1 us)", cycles));
    check_lock(13, "after the change to 13");
    write_register(4'd0, 8'd16);
    repeat (4) @(posedge ref_clk);
    wait_locked(2000, cycles);
    check(cycles < 250, $sformatf("relock back to 16 in %0d cycles", cycles));
    check_lock(16, "after the change back to 16");
    check(losses <= 2, $sformatf("%0d lock drops, only the two relocks", losses));
  endtask

  // a drift of one band at ratio 16, hopped through in lock, then ratio 12 from its shifted codes
  task automatic drift_relock_case();
    int cycles;
    cold_start(16, 120000, cycles);
    check(cycles < 120000, "first lock");
    for (int step = 0; step < 30000; step++) begin
      scale = 1.0 - 0.07 * step / 30000.0;
      @(posedge ref_clk);
    end
    repeat (200) @(posedge ref_clk);
    check(hops >= 1, "hopped during the drift");
    losses = 0;
    write_register(4'd0, 8'd12);
    cycles = 0;
    while (locked && cycles < 10) begin
      @(posedge ref_clk);
      cycles++;
    end
    wait_locked(2000, cycles);
    $display("  relocked to 12 after %0d cycles, band %0d fine %0d", cycles, band, fine);
    check(cycles < 250, $sformatf("relock in %0d cycles, under 250 (1 us)", cycles));
    check_lock(12, "after the change to 12");
    check(losses <= 1, $sformatf("%0d lock drops, only the relock", losses));
  endtask

  task automatic loss_case();
    int cycles;
    logic [3:0] start_band;
    cold_start(16, 120000, cycles);
    check(cycles < 120000, "first lock");
    start_band = band;
    scale = 0.95;
    wait_locked(1, cycles);
    cycles = 0;
    while (locked && cycles < 100) begin
      @(posedge ref_clk);
      cycles++;
    end
    check(!locked, $sformatf("loss of lock seen within %0d cycles of a 5%% step", cycles));
    wait_locked(40000, cycles);
    $display("  recovered after %0d cycles", cycles);
    check(cycles < 40000, "relock after a new band search");
    check(band != start_band, $sformatf("band moved from %0d to %0d", start_band, band));
    check_lock(16, "after recovery");
  endtask

  // lock, hop and tdc counters from this cycle on
  task automatic clear_counts();
    losses            = 0;
    hops              = 0;
    hops_up           = 0;
    hops_down         = 0;
    saturated_in_lock = 0;
    lowest_in_lock    = 16;
    highest_in_lock   = 0;
  endtask

  task automatic hop_case();
    int cycles;
    logic [3:0] start_band;
    cold_start(16, 120000, cycles);
    check(cycles < 120000, "first lock");
    start_band = band;
    clear_counts();
    // 8% slower over 160 us, more than the fine code can follow alone
    for (int step = 0; step < 40000; step++) begin
      scale = 1.0 - 0.08 * step / 40000.0;
      @(posedge ref_clk);
    end
    $display("  band %0d to %0d, %0d hops, fine %0d", start_band, band, hops, fine);
    check(hops >= 1, "at least one band hop");
    check(band < start_band, "hop toward a faster band");
    check(losses == 0, $sformatf("%0d losses of lock during the drift", losses));
    check(saturated_in_lock == 0, $sformatf("%0d saturated tdc codes in lock, the hop kick must stay in the span", saturated_in_lock));
    check_lock(16, "after the drift");
  endtask

  // Bands whose ratio falls from 7% to 5.5% over the first ten, so every pair has its own step:
  // 8% slower over 160 us, back and 6% faster over 280 us, back to the start over 120 us. A hop
  // that lands off by two codes takes the stop edge about 16 ps a cycle off the lock point.
  task automatic uneven_hop_case();
    int cycles;
    logic [3:0] start_band;
    logic [3:0] slowest_band, fastest_band;
    taper = 0.0015;
    cold_start(16, 120000, cycles);
    check(cycles < 120000, "first lock");
    start_band   = band;
    slowest_band = band;
    fastest_band = band;
    clear_counts();
    for (int step = 0; step < 40000; step++) begin
      scale = 1.0 - 0.08 * step / 40000.0;
      @(posedge ref_clk);
      if (band < fastest_band) fastest_band = band;
    end
    for (int step = 0; step < 70000; step++) begin
      scale = 0.92 + 0.14 * step / 70000.0;
      @(posedge ref_clk);
      if (band > slowest_band) slowest_band = band;
    end
    for (int step = 0; step < 30000; step++) begin
      scale = 1.06 - 0.06 * step / 30000.0;
      @(posedge ref_clk);
    end
    repeat (200) @(posedge ref_clk);
    $display("  band %0d, reached %0d and %0d, %0d hops up, %0d down, tdc levels %0d to %0d in lock",
             start_band, fastest_band, slowest_band, hops_up, hops_down, lowest_in_lock, highest_in_lock);
    check(fastest_band < start_band && slowest_band > start_band, "hops to both neighbours");
    check(hops_up >= 2 && hops_down >= 2, "hops both ways from both neighbours");
    check(losses == 0, $sformatf("%0d losses of lock during the drift", losses));
    check(lowest_in_lock >= 3 && highest_in_lock <= 13,
          $sformatf("tdc levels %0d to %0d in lock, within 3 to 13", lowest_in_lock, highest_in_lock));
    check_lock(16, "after the drift");
  endtask

  task automatic cal_fail_case();
    int cycles;
    logic [7:0] status;
    logic [5:0] first_fine;
    scale = 0.5;
    cold_start(16, 100000, cycles);
    read_register(4'd2, status);
    check(status[1] == 1'b1, "cal_fail set");
    check(status[0] == 1'b0, "not locked");
    check(band == 4'd8 && fine == 6'd32, $sformatf("codes parked (band %0d fine %0d)", band, fine));
    check(trim == {4{6'd32}}, "trims at mid-scale");
    check(gate_odd == 8'h00, "odd gates closed");
    first_fine = fine;
    repeat (500) @(posedge ref_clk);
    check(fine == first_fine && band == 4'd8, "loop open, codes still");
  endtask

  task automatic vernier_fail_case();
    int cycles;
    logic [7:0] status;
    stuck = 4'b0100;
    cold_start(16, 120000, cycles);
    check(cycles < 120000, "lock");
    read_register(4'd2, status);
    check(status[2] == 1'b1, "vernier_fail set by the stuck comparator of pair 2");
    for (int s = 0; s < 4; s++)
      if (s != 2)
        check(pair_error[s] < 1.0 && pair_error[s] > -1.0, $sformatf("pair %0d still trimmed", s));
  endtask

  task automatic refused_write_case();
    int cycles;
    logic [7:0] status, value, stored_before, stored_after, band_before;
    cold_start(16, 120000, cycles);
    check(cycles < 120000, "lock");
    write_register(4'd3, 8'd4);
    read_register(4'd5, stored_before);
    read_register(4'd4, band_before);
    read_register(4'd2, status);
    check(status[3] == 1'b0, "no refusal yet");

    write_register(4'd0, 8'd17);
    read_register(4'd2, status);
    check(status[3] == 1'b1, "ratio 17 refused and flagged");
    read_register(4'd0, value);
    check(value == 8'd16, $sformatf("ratio kept at 16 (reads %0d)", value));

    write_register(4'd2, 8'h08);
    read_register(4'd2, status);
    check(status[3] == 1'b0, "flag cleared");
    write_register(4'd0, 8'd11);
    read_register(4'd2, status);
    check(status[3] == 1'b1, "ratio 11 refused");

    write_register(4'd2, 8'h08);
    write_register(4'd14, 8'h55);
    read_register(4'd2, status);
    check(status[3] == 1'b1, "unknown address refused");

    write_register(4'd2, 8'h08);
    write_register(4'd5, 8'h00);
    read_register(4'd2, status);
    check(status[3] == 1'b1, "write to a stored code refused");

    write_register(4'd3, 8'd4);
    read_register(4'd5, stored_after);
    check(stored_after == stored_before, "stored code kept");
    read_register(4'd4, value);
    check(value == band_before, "stored band kept");
    repeat (100) @(posedge ref_clk);
    check(locked && ratio == 5'd16, "loop still locked at 16");
  endtask

  task automatic fallback_case();
    int cycles, opened_at;
    bit trimmed;
    logic [23:0] trims_before;
    cold_start(16, 120000, cycles);
    check(cycles < 120000, "lock");
    trims_before = trim;
    losses = 0;
    write_register(4'd1, 8'h03);
    repeat (4) @(posedge ref_clk);
    check(gate_odd == 8'h00, "odd gates closed in fallback");
    check(!cmp_en, "comparator strobes stopped");
    repeat (500) @(posedge ref_clk);
    check(trim == trims_before, "trims held in fallback");
    check_lock(16, "in fallback");

    // back to sixteen phases: the trims hold through fallback, so the reload must show as trims
    // equal to the held codes on every cycle, and the gates may open only after the reload wait
    write_register(4'd1, 8'h01);
    opened_at = -1;
    trimmed   = 1'b1;
    for (int k = 0; k < 100; k++) begin
      @(posedge ref_clk);
      if (trim != trims_before && opened_at < 0) trimmed = 1'b0;
      if (opened_at < 0 && gate_odd == 8'hff) opened_at = k;
    end
    check(opened_at >= 4, $sformatf("odd gates open again after the reload wait (cycle %0d)", opened_at));
    check(trimmed, "held codes on the trims until the gates open");
    check(cmp_en, "comparator strobes back");
    check_lock(16, "after fallback");
    check_trims();
    check(losses == 0, "no loss of lock through the mode changes");
  endtask

  // a slow drift of 0.8% and back moves the locked code through several integer carries
  task automatic carry_case();
    int cycles;
    cold_start(16, 120000, cycles);
    check(cycles < 120000, "lock");
    carries_up    = 0;
    carries_down  = 0;
    carry_misses  = 0;
    losses        = 0;
    watch_carries = 1'b1;
    for (int step = 0; step < 1600; step++) begin
      scale = 1.0 + 0.008 * (step < 800 ? step : 1600 - step) / 800.0;
      @(posedge ref_clk);
    end
    repeat (4) @(posedge ref_clk);
    watch_carries = 1'b0;
    $display("  %0d carries up, %0d down, %0d off", carries_up, carries_down, carry_misses);
    check(carries_up >= 2 && carries_down >= 2, "carries both ways");
    check(carry_misses == 0, $sformatf("%0d carries with the pins off the code", carry_misses));
    check(losses == 0, "no loss of lock");
  endtask

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // Tracking after a step of the pair offsets, with comparator offsets under one trim step. Four
  // agreeing decisions nine cycles apart move a code, so each code must reach the codes either side
  // of its new balance within 45 cycles a code of distance, and then stay there.
  task automatic vernier_track_case();
    int  cycles, limit, strays;
    int  start [4], arrival [4], limits [4];
    real balance [4], low [4], high [4];
    cold_start(16, 120000, cycles);
    check(cycles < 120000, "lock");

    balance           = '{40.5, 24.5, 36.5, 27.5};
    comparator_offset = '{0.15, -0.1, 0.05, -0.15};
    limit = 0;
    for (int s = 0; s < 4; s++) begin
      real spread;
      spread         = magnitude(comparator_offset[s]) / TRIM_STEP;
      low[s]         = $floor(balance[s] - spread);
      high[s]        = $ceil(balance[s] + spread);
      start[s]       = int'(trim[6*s +: 6]);
      limits[s]      = 45 * $rtoi($ceil(magnitude(balance[s] - real'(start[s])))) + 45;
      arrival[s]     = -1;
      pair_offset[s] = (32.0 - balance[s]) * TRIM_STEP;
      if (limits[s] > limit) limit = limits[s];
    end

    for (cycles = 1; cycles <= limit; cycles++) begin
      @(posedge ref_clk);
      for (int s = 0; s < 4; s++)
        if (arrival[s] < 0 && real'(trim[6*s +: 6]) >= low[s] && real'(trim[6*s +: 6]) <= high[s])
          arrival[s] = cycles;
    end
    for (int s = 0; s < 4; s++) begin
      $display("  pair %0d from %0d to %0d after %0d cycles, limit %0d", s, start[s], trim[6*s +: 6],
               arrival[s], limits[s]);
      check(arrival[s] > 0 && arrival[s] <= limits[s],
            $sformatf("pair %0d within %0.0f to %0.0f by %0d cycles", s, low[s], high[s], limits[s]));
    end

    strays = 0;
    repeat (360) begin
      @(posedge ref_clk);
      for (int s = 0; s < 4; s++)
        if (real'(trim[6*s +: 6]) < low[s] || real'(trim[6*s +: 6]) > high[s]) strays++;
    end
    check(strays == 0, $sformatf("%0d pair cycles off the balance in the 360 cycles after", strays));
    check(losses == 0, "no loss of lock");
  endtask

  initial begin
    begin_case("cold_start_16");
    cold_start_case(16);
    end_case("cold_start_16");

    begin_case("cold_start_12");
    cold_start_case(12);
    end_case("cold_start_12");

    begin_case("ratio_change");
    ratio_change_case();
    end_case("ratio_change");

    begin_case("ratio_change_drift");
    drift_relock_case();
    end_case("ratio_change_drift");

    begin_case("loss_of_lock");
    loss_case();
    end_case("loss_of_lock");

    begin_case("band_hop");
    hop_case();
    end_case("band_hop");

    begin_case("band_hop_uneven");
    uneven_hop_case();
    end_case("band_hop_uneven");

    begin_case("cal_fail");
    cal_fail_case();
    end_case("cal_fail");

    begin_case("vernier_fail");
    vernier_fail_case();
    end_case("vernier_fail");

    begin_case("refused_write");
    refused_write_case();
    end_case("refused_write");

    begin_case("fallback");
    fallback_case();
    end_case("fallback");

    begin_case("integer_carry");
    carry_case();
    end_case("integer_carry");

    begin_case("vernier_track");
    vernier_track_case();
    end_case("vernier_track");

    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
    $finish;
  end

endmodule
