`timescale 1ps / 1fs

module divider_model #(
  parameter real DELAY = 0.0
) (
  input  logic       dco,
  input  real        period,
  input  logic [4:0] ratio,
  input  logic       restart,
  input  logic [7:0] rsel,
  output logic       sd_clk,
  output logic       divider_out,
  output logic       stop,
  output int         violations
);

  // prescaler, divider with synchronous restart, and the retimer on one of eight main phases;
  // DELAY is the divider's own clock-to-output delay
  int          prescale, count, held_ratio;
  logic        restart_sampled, started;
  logic [4:0]  last_ratio;
  real         delay;

  initial begin
    sd_clk          = 1'b0;
    divider_out     = 1'b0;
    stop            = 1'b0;
    prescale        = 0;
    count           = 0;
    held_ratio      = 16;
    restart_sampled = 1'b1;
    started         = 1'b0;
    last_ratio      = 5'd16;
    violations      = 0;
  end

  function automatic int phase_index(input logic [7:0] select);
    for (int k = 0; k < 8; k++) if (select[k]) return k;
    return 0;
  endfunction

  always @(posedge dco) begin
    prescale = (prescale + 1) % 4;
    if (prescale == 0 || prescale == 2) sd_clk = !sd_clk;

    restart_sampled = restart;
    if ($isunknown({restart, ratio, rsel})) begin
      violations++;
      $display("divider: unknown control at %0t", $time);
    end

    // the ratio may move only while the divider is held in restart, once it has been restarted
    if (restart_sampled) started = 1'b1;
    if (started && ratio != last_ratio && !restart_sampled) begin
      violations++;
      $display("divider: ratio changed from %0d to %0d outside restart at %0t", last_ratio, ratio, $time);
    end
    last_ratio = ratio;

    if (restart_sampled) begin
      count       = 0;
      held_ratio  = int'(ratio);
      divider_out = 1'b0;
    end else begin
      count++;
      if (count == held_ratio / 2) divider_out = 1'b0;
      if (count >= held_ratio) begin
        count       = 0;
        held_ratio  = int'(ratio);
        divider_out = 1'b1;
        if (!$onehot(rsel)) begin
          violations++;
          $display("divider: retimer select %b is not one-hot at %0t", rsel, $time);
        end
        delay = DELAY + real'(phase_index(rsel)) * period / 8.0;
        fork
          begin
            real pulse_delay;
            pulse_delay = delay;
            #(pulse_delay);
            stop = 1'b1;
            #(1000.0);
            stop = 1'b0;
          end
        join_none
      end
    end
    if (held_ratio < 8 || held_ratio > 31) begin
      violations++;
      $display("divider: ratio %0d outside 8 to 31 at %0t", held_ratio, $time);
    end
  end

endmodule
