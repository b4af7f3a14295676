`timescale 1ps / 1fs

module tdc_model #(
  parameter real LSB        = 6.0,
  parameter real REF_PERIOD = 4000.0
) (
  input  logic        ref_clk,
  input  logic        stop,
  output logic [15:0] tdc,
  output int          level,
  output int          violations
);

  // sixteen taps from the reference edge, each LSB later, sampled by the stop edge; a stop in
  // the later half of a reference cycle is early for the next edge and reads all zeros
  realtime last_reference;
  real     offset;

  initial begin
    tdc            = 16'h00ff;
    level          = 8;
    last_reference = 0;
    violations     = 0;
  end

  always @(posedge ref_clk) last_reference = $realtime;

  always @(posedge stop) begin
    offset = real'($realtime - last_reference);
    if (offset > REF_PERIOD / 2.0) offset -= REF_PERIOD;
    if (offset < -REF_PERIOD || offset > REF_PERIOD) begin
      violations++;
      $display("tdc: stop %0.1f ps from the reference at %0t", offset, $time);
    end
    level = offset <= 0.0 ? 0 : (offset >= 16.0 * LSB ? 16 : int'($floor(offset / LSB)));
    tdc   = 16'((32'd1 << level) - 1);
  end

endmodule
