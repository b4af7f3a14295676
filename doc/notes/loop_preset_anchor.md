# Preset off frequency after the fine-gain search

The loop benches set their preset from a fine gain read on the clocking deck, and the oscillator then ran about 0.1% away from the reference at that preset on transistors. At tt this left a slow tail in the full transistor settle, and at ss and ff the ten transistor cycles of the two-run form drifted away from lock.

## Cause

The gain is read within 1.5 ns (tt) or 3 ns (ss and ff) of a step of 16 or 32 fine codes. The fine step reaches the ring through the replica amplifier's pole, so the reading is still moving at the end of its window. In the tt search of the loop bench with the two-stage sub cell (signoff sim, schematic), fine 48 read 4.099 GHz at 7.25 ns and 4.111 GHz at 7.5 ns, the end of its window. The lock code lies up to 20 codes from the codes the gain was read on, so a gain a few percent short moves the preset by about one code.

A linear model of the sampled loop with the gains of that run (KP_Q8 32, KI_Q12 10, edge gain 1.28 TDC LSB a code) reproduces the shape of the tt settle when the oscillator starts 0.5 TDC LSB a cycle (about 0.08%) off frequency: the error first grows for two cycles, falls quickly, and then creeps toward lock over some 20 cycles while the integral path takes up the offset. Started on frequency, the same model settles to within 1 ps of its final value in under 15 cycles.

At ss a second effect adds to it. The loop deck, with the tdc, the reference buffer and the logic's dither, runs about 0.13% slower than the clocking deck on the same codes at the same time (stop-edge intervals of the ss transistor cycles against a clocking-deck run holding the nearest whole code, both schematic), and the bias still creeps upward by some 0.025% a reference cycle for 20 ns after the hold.

## Fix

The settled frequency is now read at the preset itself before the code is set.

- The timing run is a held run of the loop deck on the whole fine code of the preset, with the loop gains at zero. The ring over the last 1.5 ns of the hold (7 ns at tt and ff, 11.5 ns at ss) gives the frequency, and the taps after a reference edge a quarter period before the end of the hold give the tdc step. The behavioural settling run is fitted through that point.
- The full transistor settle at tt (`make lock`) interpolates its preset between two held runs of the loop deck on the whole codes either side of the target (doc/notes/loop_held_pair.md).
- The model run that the ten transistor cycles are compared with starts at the frequency at which the transistors ran in the two cycles before the loop acted, so a residual offset of the handover does not count as a difference in the loop's response.
