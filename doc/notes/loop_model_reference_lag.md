# Model of the transistor cycles started 2.2 ps early

phase_step_agreement at ss missed its 20% by a difference between the transistor cycles and the model that stayed nearly constant from edge 1 to edge 8. In the ss loop bench run on commit 4c0b35d (`signoff sim signoff/hanvern.toml loop --corner ss`, schematic) it was 2.20 ps at edge 1, 2.27 ps at edge 2 and between 2.04 and 2.36 ps from edge 3 to edge 8, so the model followed the transistors' shape and lagged them by a fixed phase.

## Cause

The behavioural run that the cycles are compared with is aimed from a short run that finds the stop phase. The reference delay was set to the stop edge less the aimed difference, as if the measured reference edge came at that delay. It comes 2.2 ps later, from the 1 ps edge of the source, the 1 ps delay of the bridge into the logic and the bridge out to the probe. The stop edge of the short run was read through its own probe bridge, so only the reference side carried the lag. The model's first edge therefore started 2.2 ps nearer the lock point than the transistors', and the loop carried that offset through the step. The preset drift of the held cycles was -2.40 ps a reference cycle in both runs, so the model followed the oscillator's frequency. The creep of the bias after the hold, named as the likely cause in doc/notes/loop_cycles_step_aim.md, is not what made the difference.

## Fix

The short run also reads its first reference edge, and the aim takes the lag between the reference delay and that edge off the delay. The lag is read on every run and is not a fitted constant. The same function starts the behavioural settling run of the two-run form and the model of the cycles bench, so both now start at the difference they aim for. The tt model runs of the full transistor settle correct their aim from a second run and are unchanged.

## Result

`signoff sim signoff/hanvern.toml loop --corner ss` with the fix (own run, schematic) ran the same transistor cycles, since the settling run still ended on fine code 19.0, and gave 0.886% against 23.08% before. From edge 3 on the model gave 16.98, 14.57, 12.17, 8.07, 3.97, -0.12 and -4.22 ps against the transistors' 17.00, 14.73, 12.22, 8.07, 3.91, -0.22 and -4.35 ps. The settling run now starts 2 ps further out, so its start error rose from 41.09 to 43.14 ps and its spread from 2.42 to 2.86 ps. At ff the settling run of the same tree, run again alone with the fix, also kept its held code (27.75), and its start error rose from 40.22 to 43.54 ps with the spread unchanged at 2.16 ps. No ff bench figure with the fix was run.
