module serial_divide #(
  parameter int DIVIDEND_WIDTH = 32,
  parameter int DIVISOR_WIDTH  = 24
) (
  input  logic                      clk,
  input  logic                      reset_n,
  input  logic                      start,
  input  logic [DIVIDEND_WIDTH-1:0] dividend,
  input  logic [DIVISOR_WIDTH-1:0]  divisor,
  output logic                      busy,
  output logic                      done,
  output logic [DIVIDEND_WIDTH-1:0] quotient
);

  // restoring division, one quotient bit a cycle
  logic [DIVISOR_WIDTH:0]               remainder;
  logic [DIVIDEND_WIDTH-1:0]            shifted;
  logic [DIVISOR_WIDTH-1:0]             held_divisor;
  logic [$clog2(DIVIDEND_WIDTH+1)-1:0] steps;
  logic [DIVISOR_WIDTH:0]               trial;

  assign trial = {remainder[DIVISOR_WIDTH-1:0], shifted[DIVIDEND_WIDTH-1]};

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      remainder    <= '0;
      shifted      <= '0;
      held_divisor <= '0;
      steps        <= '0;
      busy         <= 1'b0;
      done         <= 1'b0;
      quotient     <= '0;
    end else begin
      done <= 1'b0;
      if (start && !busy) begin
        remainder    <= '0;
        shifted      <= dividend;
        held_divisor <= divisor;
        steps        <= ($clog2(DIVIDEND_WIDTH+1))'(DIVIDEND_WIDTH);
        busy         <= 1'b1;
      end else if (busy) begin
        if (trial >= {1'b0, held_divisor}) begin
          remainder <= trial - {1'b0, held_divisor};
          shifted   <= {shifted[DIVIDEND_WIDTH-2:0], 1'b1};
        end else begin
          remainder <= trial;
          shifted   <= {shifted[DIVIDEND_WIDTH-2:0], 1'b0};
        end
        steps <= steps - 1'b1;
        if (steps == 1) begin
          busy     <= 1'b0;
          done     <= 1'b1;
          quotient <= {shifted[DIVIDEND_WIDTH-2:0], trial >= {1'b0, held_divisor}};
        end
      end
    end
  end

endmodule
