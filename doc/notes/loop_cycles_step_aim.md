# Phase step of the transistor cycles aimed from an estimate

The ten transistor cycles of the two-run form failed at ss and ff on a copy of the tree with the two-stage sub cell and the code word of doc/notes/logic_code_word.md. At ss the errors went from +19.5 to -19.6 ps, and at ff the first cycle landed at -0.9 ps instead of the two TDC steps aimed for, then -4.8 ps, so neither corner showed a clear correction.

## Cause

The first stop edge was placed two TDC steps after tap 7, less a fixed flop decision time of 20 ps and the reference insertion delay read in the held timing run. The decision time moves with the corner and with the DAC, since the stop edge's slope into the flops and the taps' slope at the sampling instant both change. An error of two or three TDC steps in the estimate left the first edge anywhere from the lock point to four steps away, so the size and even the sign of the step were unknown until the cycles had run.

## Fix

The cycles now read the lock point from their own first edge and then apply a known step.

1. The first reference edge is aimed at tap 7 less the estimated decision time, as before. The logic still holds its preset over this edge and the next.
2. A pause in the run after the first edge reads the TDC count on the pins. The count places the sampling instant within one tap interval, so the reference is moved by the middle of that interval less tap 7, and by the drift of the held oscillator over one period. The second edge then lands within half a TDC step of the lock point.
3. The reference is built from two pulse sources and a select pulse that hands over from one to the other in the low phase before edge 3, so from that edge on the reference comes two TDC steps earlier. The step is exact, whatever the lock point is.
4. The correction and the phase-step agreement are judged from edge 3 to the end. The model runs the same sequence, with its second edge at the transistors' error from their lock point, its reference moved at the same edge by the same amount, and the frequency that the transistors ran at over the held cycles.

## Result at ss

`signoff sim signoff/hanvern.toml loop --corner ss` on commit 2625ddc (schematic, with the code word, band 1, preset 19.4375, TDC LSB 8.19 ps, KP_Q8 44, KI_Q12 11) read count 7 at the first edge, and the second edge landed 6.3 ps from the lock point. The reference moved 16.4 ps at edge 3, and every divider count was 16 and every TDC count between 6 and 9. The errors from edge 3 on, transistors against the model:

| Edge | 3 | 4 | 5 | 6 | 7 | 8 | 9 |
|---|---|---|---|---|---|---|---|
| Transistors (ps) | 15.9 | 11.6 | 7.6 | 1.8 | -3.9 | -9.7 | -13.8 |
| Model (ps) | 16.6 | 12.8 | 8.9 | 3.4 | -2.1 | -5.9 | -9.7 |

The step was corrected with the right sign, and phase_step_agreement came to 24.5%. Both runs cross zero and go on, because the oscillator ran 3.4 ps a cycle fast over the held cycles (0.085% at the preset), and the loop's integral path had not taken that up within the ten cycles. The difference between the two grows by about 0.5 ps a cycle from edge 6 on. This matches the bias creep of about 0.025% a cycle after the hold noted in doc/notes/loop_preset_anchor.md, which the model, held at one frequency, does not follow. The held timing run read 3.9988 GHz at code 19.25 over the same part of the run, so the cycles ran some 3.4 MHz faster than the fit predicted at 19.4375, with the reference and the TDC running.
