module loop_gain #(
  parameter int unsigned KP_UNIT_Q8  = 37,
  parameter int unsigned KI_UNIT_Q12 = 9,
  parameter int          WINDOW_LOG2 = 10
) (
  input  logic        ref_clk,
  input  logic        reset_n,
  input  logic        start,
  input  logic [9:0]  gain32,
  input  logic [13:0] tdc_scale,
  output logic        busy,
  output logic        done,
  output logic [11:0] kp,
  output logic [11:0] ki
);

  // gain32 counts 32 fine lsb over 4 * 2^WINDOW_LOG2 reference cycles, so the edge gain is
  // gain32 * tdc_scale / 2^(WINDOW_LOG2 + 11) tdc lsb a cycle for one fine lsb, and each gain is
  // its value at unit edge gain times 2^(WINDOW_LOG2 + 11) / (gain32 * tdc_scale)
  logic        second, divide_start, divide_done;
  logic [31:0] dividend, quotient;
  logic [23:0] divisor;
  logic [11:0] clamped;

  assign divisor  = 24'(gain32) * 24'(tdc_scale);
  assign dividend = (second ? 32'(KI_UNIT_Q12) : 32'(KP_UNIT_Q8)) << (WINDOW_LOG2 + 11);
  assign clamped  = quotient > 32'd4095 ? 12'd4095 : (quotient == 0 ? 12'd1 : quotient[11:0]);

  serial_divide #(.DIVIDEND_WIDTH(32), .DIVISOR_WIDTH(24)) divide (
    .clk(ref_clk), .reset_n, .start(divide_start), .dividend, .divisor,
    .busy(), .done(divide_done), .quotient
  );

  always_ff @(posedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      second       <= 1'b0;
      divide_start <= 1'b0;
      busy         <= 1'b0;
      done         <= 1'b0;
      kp           <= 12'(KP_UNIT_Q8);
      ki           <= 12'(KI_UNIT_Q12);
    end else begin
      done         <= 1'b0;
      divide_start <= 1'b0;
      if (start && !busy) begin
        busy         <= 1'b1;
        second       <= 1'b0;
        divide_start <= 1'b1;
      end else if (busy && divide_done) begin
        if (!second) begin
          kp           <= clamped;
          second       <= 1'b1;
          divide_start <= 1'b1;
        end else begin
          ki   <= clamped;
          busy <= 1'b0;
          done <= 1'b1;
        end
      end
    end
  end

endmodule
