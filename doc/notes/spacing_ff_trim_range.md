# Trim codes near the low rail at ff

At ff, with the 15 mV draws of the spacing bench, the vernier search ended on codes 0 to 13 for nine of the 32 pairs and on a rail code (0 to 2) for four of them (seed 2 pairs 2 and 3, seed 3 pair 0, seed 6 pair 1), while no code came within 2 of a rail at tt or ss. Seed 6 with pair 1 at code 0 gave a trimmed spacing error of 23.8 ps. The figures are from the spacing bench at ff outside the sign-off run (schematic, doc/spacing.md).

## Cause

A low code is a short sub delay, so at ff the sub delay of these pairs runs long against 3T/16 even at the bottom of the trim. The sub_line bench without mismatch put the ff balance at codes 27 to 31, so the mismatch of the sub and replica cells and of the ring uses up the lower half of the span. The bands chosen at ff also differ widely between seeds (0 to 15), because the fine DAC reference moves the ring frequency (doc/notes/spacing_dac_reference_mismatch.md). Whether the band itself moves the balance code was not separated in these runs.

## Fix

Not made here. The mismatch of the sub line must come down first (doc/notes/spacing_sub_line_after_trim.md), and the trim span at ff then checked against what remains. Bringing the fine DAC reference under control also keeps the ring near its nominal band.
