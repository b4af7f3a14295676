module loop_filter #(
  parameter int unsigned PRESET = 512
) (
  input  logic              ref_clk,
  input  logic              reset_n,
  input  logic signed [5:0] error2,
  input  logic [11:0]       kp,
  input  logic [11:0]       ki,
  input  logic              hold,
  input  logic              load,
  input  logic [9:0]        load_code,
  output logic [9:0]        code,
  output logic              moving
);

  // the integrator counts 1/8192 of a fine lsb so that KI_Q12 is kept whole
  localparam int FRACTION_BITS = 13;
  localparam int WIDTH         = 24;
  localparam logic signed [WIDTH-1:0] TOP    = WIDTH'(1023) <<< (FRACTION_BITS - 4);
  localparam logic signed [WIDTH-1:0] START  = WIDTH'(PRESET) <<< (FRACTION_BITS - 4);
  localparam logic signed [WIDTH-1:0] HALF   = WIDTH'(1) <<< (FRACTION_BITS - 5);

  logic signed [WIDTH-1:0] integral, integral_next, proportional, sum, error, gain_p, gain_i;
  logic [9:0]              rounded;

  always_comb begin
    error  = WIDTH'(error2);
    gain_p = WIDTH'(kp);
    gain_i = WIDTH'(ki);

    integral_next = integral + gain_i * error;
    if (integral_next < 0)   integral_next = '0;
    if (integral_next > TOP) integral_next = TOP;

    proportional = (gain_p * error) <<< 4;
    sum          = integral_next + proportional + HALF;
    if (sum < 0)   sum = '0;
    if (sum > TOP) sum = TOP;
    rounded = 10'(sum >>> (FRACTION_BITS - 4));
  end

  // the code takes a new value on this edge
  assign moving = load ? load_code != code : !hold && rounded != code;

  // load sets the integrator on the code exactly; hold keeps both while the loop is open
  always_ff @(posedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      integral <= START;
      code     <= 10'(PRESET);
    end else if (load) begin
      integral <= WIDTH'(load_code) <<< (FRACTION_BITS - 4);
      code     <= load_code;
    end else if (!hold) begin
      integral <= integral_next;
      code     <= rounded;
    end
  end

endmodule
