module sigma_delta #(
  parameter int unsigned PRESET = 0
) (
  input  logic        sd_clk,
  input  logic        reset_n,
  input  logic [13:0] word,
  input  logic        toggle,
  output logic [13:0] held,
  output logic        dither
);

  logic [2:0]  toggle_sync;
  logic        load;
  logic [13:0] next;
  logic [3:0]  accumulator;
  logic [4:0]  total;

  // toggle handshake from ref_clk
  always_ff @(posedge sd_clk or negedge reset_n) begin
    if (!reset_n) toggle_sync <= '0;
    else          toggle_sync <= {toggle_sync[1:0], toggle};
  end

  // The word has been stable for at least two sd_clk cycles when the change is seen. The dither
  // of the edge that loads it already adds the new fraction, so band, fine and dither move on
  // one edge and a carry never shows one fine lsb too many or too few.
  assign load  = toggle_sync[2] != toggle_sync[1];
  assign next  = load ? word : held;
  assign total = {1'b0, accumulator} + {1'b0, next[3:0]};

  // first-order modulator
  always_ff @(posedge sd_clk or negedge reset_n) begin
    if (!reset_n) begin
      held        <= 14'(PRESET);
      accumulator <= '0;
      dither      <= 1'b0;
    end else begin
      held        <= next;
      accumulator <= total[3:0];
      dither      <= total[4];
    end
  end

endmodule
