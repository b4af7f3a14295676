module mode_switch #(
  parameter int RELOAD = 4
) (
  input  logic            ref_clk,
  input  logic            reset_n,
  input  logic            fallback,
  input  logic            running,
  input  logic            searched,
  input  logic [3:0][5:0] code,
  output logic            vernier_enable,
  output logic [7:0]      gate_odd,
  output logic [23:0]     trim
);

  // The gate cells switch only while their own phase is low, so the odd gates are plain bits here.
  typedef enum logic [1:0] {CLOSED, RELOADING, OPEN} state_t;

  state_t     state;
  logic [3:0] timer;

  assign vernier_enable = running && !fallback && (state == OPEN || (state == CLOSED && !searched));

  always_ff @(posedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      state    <= CLOSED;
      timer    <= '0;
      gate_odd <= '0;
      trim     <= {4{6'd32}};
    end else begin
      case (state)
        CLOSED: begin
          gate_odd <= '0;
          if (vernier_enable) trim <= code;
          if (!fallback && searched) begin
            trim  <= code;
            timer <= 4'(RELOAD);
            state <= RELOADING;
          end
        end

        // stored codes back on the trims before any odd gate opens
        RELOADING: begin
          timer <= timer - 1'b1;
          if (fallback) begin
            state <= CLOSED;
          end else if (timer == 0) begin
            gate_odd <= '1;
            state    <= OPEN;
          end
        end

        OPEN: begin
          if (vernier_enable) trim <= code;
          if (fallback) begin
            gate_odd <= '0;
            state    <= CLOSED;
          end
        end

        default: state <= CLOSED;
      endcase
    end
  end

endmodule
