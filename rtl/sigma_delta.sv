module sigma_delta #(
  parameter int unsigned PRESET = 0
) (
  input  logic       sd_clk,
  input  logic       reset_n,
  input  logic [3:0] fraction,
  input  logic       toggle,
  output logic       dither
);

  logic [2:0] toggle_sync;
  logic [3:0] held, accumulator;
  logic [4:0] total;

  // toggle handshake from ref_clk
  always_ff @(posedge sd_clk or negedge reset_n) begin
    if (!reset_n) toggle_sync <= '0;
    else          toggle_sync <= {toggle_sync[1:0], toggle};
  end

  // the fraction has been stable for at least two sd_clk cycles when the change is seen
  always_ff @(posedge sd_clk or negedge reset_n) begin
    if (!reset_n)                              held <= 4'(PRESET);
    else if (toggle_sync[2] != toggle_sync[1]) held <= fraction;
  end

  // first-order modulator
  assign total = {1'b0, accumulator} + {1'b0, held};

  always_ff @(posedge sd_clk or negedge reset_n) begin
    if (!reset_n) begin
      accumulator <= '0;
      dither      <= 1'b0;
    end else begin
      accumulator <= total[3:0];
      dither      <= total[4];
    end
  end

endmodule
