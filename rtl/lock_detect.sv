module lock_detect (
  input  logic              ref_clk,
  input  logic              reset_n,
  input  logic              active,
  input  logic              restart,
  input  logic              hop,
  input  logic signed [5:0] error2,
  input  logic              saturated,
  output logic              locked,
  output logic              lost,
  output logic              pull_in_failed
);

  logic [5:0] blank;
  logic [5:0] settled;
  logic [7:0] saturated_run;
  logic       near;

  // settled 2 lsb of the lock point, which lies between codes 7 and 8
  assign near = error2 >= -6'sd4 && error2 <= 6'sd4;

  always_ff @(posedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      blank          <= '0;
      settled         <= '0;
      saturated_run  <= '0;
      locked         <= 1'b0;
      lost           <= 1'b0;
      pull_in_failed <= 1'b0;
    end else begin
      lost           <= 1'b0;
      pull_in_failed <= 1'b0;
      if (restart || !active) begin
        blank         <= restart ? 6'd32 : blank;
        settled        <= '0;
        saturated_run <= '0;
        locked        <= 1'b0;
      end else if (hop) begin
        // a band hop kicks the phase, so it blanks loss of lock as a restart does but keeps lock
        blank         <= 6'd32;
        saturated_run <= '0;
      end else if (blank != 0) begin
        blank         <= blank - 1'b1;
        settled        <= '0;
        saturated_run <= '0;
      end else begin
        settled        <= near ? (settled == 6'd32 ? settled : settled + 1'b1) : '0;
        saturated_run <= saturated ? (saturated_run == 8'd255 ? saturated_run : saturated_run + 1'b1) : '0;
        if (!locked && near && settled == 6'd31) locked <= 1'b1;

        // lock is lost after 4 saturated cycles; a pull-in saturates for longer while the
        // integrator takes up the frequency left by the band search, so it fails only after 128
        if (locked && saturated && saturated_run == 8'd3) begin
          locked <= 1'b0;
          lost   <= 1'b1;
        end
        if (!locked && saturated && saturated_run == 8'd127) pull_in_failed <= 1'b1;
      end
    end
  end

endmodule
