module spacing_cosim (
  input  logic [5:0]  in_vec,
  output logic [26:0] out_vec
);

  // in_vec     pin
  // 0          ref_clk
  // 1          reset_n
  // 5:2        cmp[3:0]
  //
  // out_vec    pin
  // 23:0       trim[23:0], pair s bit k at trim[6s+k], inverted for the code drivers
  // 24         chop, inverted
  // 25         cmp_en, inverted
  // 26         searched

  logic            ref_clk, reset_n, ref_reset_n;
  logic            vernier_enable, cmp_enable, chop, searched, vernier_fail;
  logic [3:0][5:0] code;
  logic [7:0]      gate_odd;
  logic [23:0]     trim;

  assign ref_clk = in_vec[0];
  assign reset_n = in_vec[1];

  reset_sync ref_reset (.clk(ref_clk), .reset_n, .sync_reset_n(ref_reset_n));

  vernier #(.CALIBRATE(1)) trims (
    .ref_clk, .reset_n(ref_reset_n), .enable(vernier_enable), .cmp(in_vec[5:2]), .code, .chop,
    .searched, .vernier_fail
  );

  mode_switch mode (
    .ref_clk, .reset_n(ref_reset_n), .fallback(1'b0), .running(1'b1), .searched, .code,
    .vernier_enable, .gate_odd, .trim
  );

  // strobe enable on the falling edge
  always_ff @(negedge ref_clk or negedge ref_reset_n) begin
    if (!ref_reset_n) cmp_enable <= 1'b0;
    else              cmp_enable <= vernier_enable;
  end

  assign out_vec = {searched, ~cmp_enable, ~chop, ~trim};

endmodule
