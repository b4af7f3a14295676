`timescale 1ps / 1fs

module sub_line_model #(
  parameter real TRIM_STEP = 0.44
) (
  input  logic        ref_clk,
  input  logic [23:0] trim,
  input  logic        chop,
  input  logic        cmp_en,
  input  real         pair_offset [4],
  input  real         comparator_offset [4],
  input  logic [3:0]  stuck,
  output logic [3:0]  cmp,
  output real         pair_error [4],
  output int          violations
);

  // pair delay error in ps against three main stages: positive is late, and each trim code adds
  // TRIM_STEP of delay; the comparator sees the error with its own offset, inputs swapped by chop
  // it sets its bit at chop 0 when the replica is early, as the transistor comparator does
  initial begin
    cmp        = '0;
    violations = 0;
  end

  always_comb begin
    for (int s = 0; s < 4; s++)
      pair_error[s] = pair_offset[s] + (real'(trim[6*s +: 6]) - 32.0) * TRIM_STEP;
  end

  always @(posedge ref_clk) begin
    if ($isunknown({trim, chop, cmp_en})) begin
      violations++;
      $display("sub line: unknown trim or chopper at %0t", $time);
    end
    if (cmp_en) begin
      for (int s = 0; s < 4; s++) begin
        real seen;
        seen   = (chop ? -pair_error[s] : pair_error[s]) + comparator_offset[s];
        cmp[s] <= stuck[s] ? 1'b1 : seen < 0.0;
      end
    end
  end

endmodule
