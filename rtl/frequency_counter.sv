module frequency_counter #(
  parameter int WIDTH = 14
) (
  input  logic             stop,
  input  logic             ref_clk,
  input  logic             reset_n,
  input  logic             ref_reset_n,
  output logic [WIDTH-1:0] count
);

  logic             stop_reset_n;
  logic [WIDTH-1:0] binary, gray;
  logic [WIDTH-1:0] gray_first, gray_second;

  reset_sync stop_reset (.clk(stop), .reset_n, .sync_reset_n(stop_reset_n));

  // divider-output domain
  always_ff @(posedge stop or negedge stop_reset_n) begin
    if (!stop_reset_n) begin
      binary <= '0;
      gray   <= '0;
    end else begin
      binary <= binary + 1'b1;
      gray   <= (binary + 1'b1) ^ ((binary + 1'b1) >> 1);
    end
  end

  // two-flop synchroniser into ref_clk, safe because one gray bit moves an edge
  always_ff @(posedge ref_clk or negedge ref_reset_n) begin
    if (!ref_reset_n) begin
      gray_first  <= '0;
      gray_second <= '0;
    end else begin
      gray_first  <= gray;
      gray_second <= gray_first;
    end
  end

  always_comb begin
    count[WIDTH-1] = gray_second[WIDTH-1];
    for (int k = WIDTH - 2; k >= 0; k--) count[k] = count[k+1] ^ gray_second[k];
  end

endmodule
