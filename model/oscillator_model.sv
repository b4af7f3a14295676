`timescale 1ps / 1fs

module oscillator_model #(
  parameter real BAND0_HZ   = 5.2e9,
  parameter real BAND_RATIO = 1.07,
  parameter real FINE_GAIN  = 0.0019,
  parameter real FINE_TAU   = 200.0
) (
  input  logic [3:0] band,
  input  logic [5:0] fine,
  input  logic       dither,
  input  real        scale,
  input  real        taper,
  output logic       dco,
  output real        frequency,
  output real        period,
  output int         violations
);

  // The fine code reaches the ring through one pole (FINE_TAU in ps) and the band switches at
  // once, so a band hop with its fine offset gives the kick of a real hop. The band ratio falls
  // by taper a band, as the fixed loads of the ring weigh more in the slower bands.
  real settled_fine, target, half, band_hz;

  initial begin
    dco          = 1'b0;
    violations   = 0;
    settled_fine = 32.0;
    frequency    = BAND0_HZ;
    period       = 1e12 / BAND0_HZ;
  end

  always begin
    if ($isunknown({band, fine, dither})) begin
      violations++;
      $display("oscillator: unknown code at %0t", $time);
      target = 32.0;
    end else begin
      target = real'(fine) + real'(dither);
    end
    settled_fine += (target - settled_fine) * (1.0 - $exp(-period / FINE_TAU));
    band_hz = BAND0_HZ;
    for (int k = 0; k < 16; k++)
      if (k < int'(band)) band_hz /= BAND_RATIO - taper * k;
    frequency = scale * band_hz * (1.0 + FINE_GAIN * (settled_fine - 32.0));
    if (frequency < 0.5e9 || frequency > 12e9) begin
      violations++;
      $display("oscillator: %0.3f GHz out of range at %0t", frequency / 1e9, $time);
      frequency = 4e9;
    end
    period = 1e12 / frequency;
    half   = period / 2.0;
    dco = 1'b1;
    #(half);
    dco = 1'b0;
    #(half);
  end

endmodule
