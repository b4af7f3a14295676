`timescale 1ps / 1fs

module reset_test;

  logic        ref_clk = 1'b0;
  logic        sd_clk = 1'b0;
  logic        stop = 1'b0;
  logic        reset_n = 1'b0;
  logic [15:0] tdc = 16'h00ff;
  logic [3:0]  cmp = 4'b0101;
  logic [3:0]  reg_addr = '0;
  logic [7:0]  reg_wdata = '0;
  logic        reg_write = 1'b0;

  // every output of both builds in one vector: 77 bits each
  logic [76:0] calibrated_pins, preset_pins;

  always #2000 ref_clk = !ref_clk;
  always #500  sd_clk  = !sd_clk;
  always #2000 stop    = !stop;

  hanvern_logic #(.CALIBRATE(1)) calibrated (
    .ref_clk, .sd_clk, .stop, .reset_n, .tdc, .cmp, .reg_addr, .reg_wdata, .reg_write,
    .reg_rdata(calibrated_pins[7:0]), .locked(calibrated_pins[8]), .band(calibrated_pins[12:9]),
    .fine(calibrated_pins[18:13]), .dither(calibrated_pins[19]), .trim(calibrated_pins[43:20]),
    .gate_odd(calibrated_pins[51:44]), .chop(calibrated_pins[52]), .cmp_en(calibrated_pins[53]),
    .rsel(calibrated_pins[61:54]), .ratio(calibrated_pins[66:62]), .restart(calibrated_pins[67])
  );

  hanvern_logic #(.CALIBRATE(0)) preset (
    .ref_clk, .sd_clk, .stop, .reset_n, .tdc, .cmp, .reg_addr, .reg_wdata, .reg_write,
    .reg_rdata(preset_pins[7:0]), .locked(preset_pins[8]), .band(preset_pins[12:9]),
    .fine(preset_pins[18:13]), .dither(preset_pins[19]), .trim(preset_pins[43:20]),
    .gate_odd(preset_pins[51:44]), .chop(preset_pins[52]), .cmp_en(preset_pins[53]),
    .rsel(preset_pins[61:54]), .ratio(preset_pins[66:62]), .restart(preset_pins[67])
  );

  assign calibrated_pins[76:68] = '0;
  assign preset_pins[76:68]     = '0;

  // a bit counts once if it is ever unknown from the release of reset on
  logic [76:0] calibrated_unknown = '0, preset_unknown = '0;
  int          unknown_outputs;

  initial begin
    repeat (6) @(posedge ref_clk);
    #1000 reset_n = 1'b1;
    for (int cycle = 0; cycle < 400; cycle++) begin
      @(negedge ref_clk);
      reg_addr = 4'(cycle % 16);
      #100;
      for (int k = 0; k < 77; k++) begin
        if ($isunknown(calibrated_pins[k])) calibrated_unknown[k] = 1'b1;
        if ($isunknown(preset_pins[k]))     preset_unknown[k] = 1'b1;
      end
    end
    unknown_outputs = $countones(calibrated_unknown) + $countones(preset_unknown);
    if (unknown_outputs != 0) $display("unknown bits: calibrated %b preset %b", calibrated_unknown, preset_unknown);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
