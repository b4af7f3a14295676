module tdc_decode (
  input  logic              ref_clk,
  input  logic              reset_n,
  input  logic [15:0]       tdc,
  output logic signed [5:0] error2,
  output logic              saturated,
  output logic              saturated_late
);

  logic [15:0]       captured;
  logic [4:0]        count;
  logic signed [6:0] twice;

  // capture half a cycle after the stop edge to avoid a hold race with the tdc flops
  always_ff @(negedge ref_clk or negedge reset_n) begin
    if (!reset_n) captured <= 16'h00ff;
    else          captured <= tdc;
  end

  // count ones, so one bubble costs at most one lsb
  always_comb begin
    count = '0;
    for (int k = 0; k < 16; k++) count = count + 5'(captured[k]);
  end

  assign twice          = signed'({1'b0, count, 1'b0});
  assign error2         = 6'(twice - 7'sd15);
  assign saturated      = (count == 5'd0) || (count == 5'd16);
  assign saturated_late = (count == 5'd16);

endmodule
