`timescale 1ps / 1fs

module dco_model #(
  parameter int POINTS = 6
) (
  input  logic [3:0] band,
  input  logic [5:0] fine,
  input  logic       dither,
  input  real        band_low [16],
  input  real        band_high [16],
  input  real        fine_code [POINTS],
  input  real        fine_shape [POINTS],
  input  real        scale,
  output logic       dco,
  output real        frequency,
  output real        period,
  output int         violations
);

  // f = scale (low[band] + (high[band] - low[band]) (shape(fine) + dither unit)), with the band
  // table and the fine shape from the corner's oscillator runs. shape() interpolates the measured
  // points, so a bit weight that is off shows as a step; the dither unit is the mean weight of one
  // code below code 31. Codes act at the next edge.
  real shape, unit, half;

  function automatic real interpolate(input real code);
    for (int k = 1; k < POINTS; k++)
      if (code <= fine_code[k])
        return fine_shape[k - 1] + (fine_shape[k] - fine_shape[k - 1])
               * (code - fine_code[k - 1]) / (fine_code[k] - fine_code[k - 1]);
    return fine_shape[POINTS - 1];
  endfunction

  initial begin
    dco        = 1'b0;
    violations = 0;
    frequency  = 4e9;
    period     = 250.0;
  end

  always begin
    if ($isunknown({band, fine, dither})) begin
      violations++;
      $display("dco: unknown code at %0t", $time);
      shape = 0.5;
    end else begin
      unit  = interpolate(31.0) / 31.0;
      shape = interpolate(real'(fine)) + real'(dither) * unit;
    end
    if (!(band_high[band] > band_low[band])) begin
      violations++;
      $display("dco: band %0d does not rise with the fine code", band);
    end
    frequency = scale * (band_low[band] + (band_high[band] - band_low[band]) * shape);
    if (frequency < 0.5e9 || frequency > 12e9) begin
      violations++;
      $display("dco: %0.3f GHz out of range at %0t", frequency / 1e9, $time);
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
