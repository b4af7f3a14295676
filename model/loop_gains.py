#!/usr/bin/env python3
"""Proportional and integral gains of the loop filter for a target bandwidth.

The loop is sampled at the reference rate. The filter registers its code one reference
cycle after the stop edge it measured. Band and code then cross to sd_clk as one word and
reach the DAC and the sigma-delta on the third sd_clk edge, a further d of a reference
cycle, so that code sets the DCO period for the rest of that cycle and all of the next ones:

    L(z) = g z^-2 ((1 - d) + d z^-1) (Kp + Ki / (1 - z^-1)) / (1 - z^-1)

with g = N Kdco / (f^2 lsb), the move of the divider edge per cycle for one fine LSB, in
TDC LSB, and d = 3 / (N / 4), since sd_clk is the DCO over four. A d above one adds whole
cycles of z^-1. The phase transfer from reference to divider edge is H = L / (1 + L).
"""

import argparse

import numpy as np

KP_SCALE = 256
KI_SCALE = 4096
PEAKING_LIMIT_DB = 1.0
SD_EDGES = 3
SD_DIVIDE = 4


def edge_gain(f, n, kdco, lsb):
    """Divider-edge move per reference cycle for one fine LSB, in TDC LSB."""
    return n * kdco / (f * f * lsb)


def word_delay(n):
    """Delay of the code word from its reference edge to the DAC, in reference cycles."""
    return SD_EDGES * SD_DIVIDE / n


def delay_taps(delay):
    """Whole cycles and the two-tap weights (1 - d, d) of a delay in reference cycles."""
    whole = int(np.floor(delay))
    part = delay - whole
    return whole, 1.0 - part, part


def closed_loop(kp, ki, g, frequencies, f_ref, delay=0.0):
    """Phase transfer H(e^jwT) of the loop at the given offset frequencies."""
    whole, early, late = delay_taps(delay)
    z = np.exp(2j * np.pi * np.asarray(frequencies) / f_ref)
    zi = 1 / z
    filter_gain = kp + ki / (1 - zi)
    open_loop = g * zi ** (2 + whole) * (early + late * zi) * filter_gain / (1 - zi)
    return open_loop / (1 + open_loop)


def is_stable(kp, ki, g, delay=0.0):
    """All closed-loop poles inside the unit circle."""
    # (1 - x)^2 + g x^(2 + m) (a + b x) ((kp + ki) - kp x) = 0 with x = z^-1; the coefficients
    # of rising powers of x are those of falling powers of z
    whole, early, late = delay_taps(delay)
    forward = np.polynomial.polynomial.polymul([early, late], [kp + ki, -kp]) * g
    characteristic = np.zeros(len(forward) + 2 + whole)
    characteristic[:3] += [1.0, -2.0, 1.0]
    characteristic[2 + whole:] += forward
    return bool(np.all(np.abs(np.roots(characteristic)) < 1.0))


def response(kp, ki, g, f_ref, points=4000, delay=0.0):
    """-3 dB bandwidth (Hz) and peaking (dB) of the closed loop."""
    if not is_stable(kp, ki, g, delay):
        return float("nan"), float("inf")
    frequencies = np.logspace(4, np.log10(f_ref / 2), points)
    magnitude = 20 * np.log10(np.abs(closed_loop(kp, ki, g, frequencies, f_ref, delay)))
    peaking = max(float(magnitude.max()), 0.0)
    below = np.nonzero(magnitude < -3.0)[0]
    if len(below) == 0:
        return float(f_ref / 2), peaking
    i = below[0]
    if i == 0:
        return float(frequencies[0]), peaking

    # interpolate the crossing in log frequency
    x0, x1 = np.log10(frequencies[i - 1]), np.log10(frequencies[i])
    y0, y1 = magnitude[i - 1], magnitude[i]
    return float(10 ** (x0 + (x1 - x0) * (-3.0 - y0) / (y1 - y0))), peaking


def gains_for(ratio, bandwidth, g, f_ref, steps=60, delay=0.0):
    """Kp and Ki for a bandwidth, with Ki = (g Kp)^2 / (g ratio)."""
    low, high = 1e-4, 1.5
    for _ in range(steps):
        loop = np.sqrt(low * high)
        kp, ki = loop / g, loop**2 / ratio / g
        measured, _ = response(kp, ki, g, f_ref, delay=delay)
        if np.isnan(measured) or measured > bandwidth:
            high = loop
        else:
            low = loop
    loop = np.sqrt(low * high)
    return loop / g, loop**2 / ratio / g


def design(f, n, kdco, lsb, bandwidth=10e6, peaking_limit=PEAKING_LIMIT_DB):
    """Fixed-point gains (KP_Q8, KI_Q12) with the bandwidth and peaking they give."""
    f_ref = f / n
    g = edge_gain(f, n, kdco, lsb)
    delay = word_delay(n)

    # the strongest integral path whose peaking stays within 80% of the limit
    for ratio in np.arange(2.0, 32.0, 0.25):
        kp, ki = gains_for(ratio, bandwidth, g, f_ref, delay=delay)
        if response(kp, ki, g, f_ref, delay=delay)[1] <= 0.8 * peaking_limit:
            break

    kp_q8 = max(1, int(round(kp * KP_SCALE)))
    ki_q12 = max(1, int(round(ki * KI_SCALE)))
    achieved, peaking = response(kp_q8 / KP_SCALE, ki_q12 / KI_SCALE, g, f_ref, delay=delay)
    return kp_q8, ki_q12, achieved, peaking


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--f", type=float, required=True, help="DCO frequency (Hz)")
    parser.add_argument("--n", type=int, required=True, help="divider ratio")
    parser.add_argument("--kdco", type=float, required=True, help="fine-code gain (Hz per LSB)")
    parser.add_argument("--lsb", type=float, required=True, help="TDC LSB (s)")
    parser.add_argument("--bandwidth", type=float, default=10e6, help="target bandwidth (Hz)")
    arguments = parser.parse_args()

    kp_q8, ki_q12, achieved, peaking = design(arguments.f, arguments.n, arguments.kdco,
                                              arguments.lsb, arguments.bandwidth)
    g = edge_gain(arguments.f, arguments.n, arguments.kdco, arguments.lsb)
    print(f"kp_q8 = {kp_q8}")
    print(f"ki_q12 = {ki_q12}")
    print(f"edge_gain_lsb = {g:.4f}")
    print(f"bandwidth_mhz = {achieved / 1e6:.3f}")
    print(f"peaking_db = {peaking:.3f}")


if __name__ == "__main__":
    main()
