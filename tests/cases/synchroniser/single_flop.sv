module single_flop (
  input  logic       ref_clk,
  input  logic       reset_n,
  input  logic [3:0] cmp,
  output logic [3:0] score
);

  logic [3:0] cmp_meta;

  // decisions taken from the first flop
  always_ff @(posedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      cmp_meta <= '0;
      score    <= '0;
    end else begin
      cmp_meta <= cmp;
      score    <= score + {3'd0, ^cmp_meta};
    end
  end

endmodule
