# Two-stage sub cell and the loop

The two-stage sub cell (analog/sub_cell.sp with analog/sub_band_bank.sp and analog/trim_bank.sp) is in the tree since commit 89ca313, together with the vdd-independent fine DAC of doc/notes/dac_reference.md, whose reference the switched-capacitor one of doc/notes/dac_reference_law.md has since replaced. Until then it was kept out of analog/ because the tt loop missed lock_typical with it, and the runs below come from that time. doc/notes/sub_cell_two_stage.md gives its figures in the tree.

A two-stage sub cell with a trim bank on both stage outputs (doc/notes/sub_line_trim_span.md) met trim_span (14.56, 13.51 and 14.61% at tt, ss and ff) and sub_delay_balanced (0.379, 0.866 and 0.823 ps), and with it the model bench met relock, vernier_settle, bandwidth and peaking at every corner. It was not in the tree then. With it in the core, the transistor loop at tt missed lock_typical: 11.1 ps over the last ten cycles of a 100 ns run against at most 10 ps (sign-off run of the merged tree, schematic), with the error still creeping down in a slow tail (55.3 ps at 61 ns, 44.2 ps at 97 ns). The same loop with the one-stage sub cell, the latched divider and the arbiter comparator gave 7.32 ps (`signoff sim signoff/hanvern.toml loop --corner tt`, schematic). The tree kept the one-stage cell until the loop met the row with the two-stage one.

A 120 ns run of the loop with the two-stage cell met the row (6.67 ps, 41.4 ps start error) but took 99.8 CPU minutes, too close to the loop bench's 110-minute limit and the 120 minutes of the whole run, so the longer run was not taken either. A faster settle at tt, within the bandwidth bound of the model at ff, is the way back for the two-stage cell.

With the preset read from the loop deck's own frequency (doc/notes/loop_preset_anchor.md), the 100 ns tt loop with the two-stage cell met the row at 9.88 ps with a start error of 55.9 ps (`signoff sim signoff/hanvern.toml loop --corner tt` on the merged tree's circuits, schematic, 91.2 CPU minutes), against 5.97 ps for the one-stage cell in the same bench. At ff the two-run form with the two-stage cell and the new preset failed its correction check: the first transistor cycle landed 0.2 ps from the lock point that the TDC counts place, instead of the two LSBs aimed for, so the step had no clear sign, and the oscillator ran about 0.05% fast (`signoff sim signoff/hanvern.toml loop --corner ff`, own run). The two-run form at ss has not run with this cell and preset. The cell stayed out of the tree at that point, since a margin of 0.12 ps at tt was also too thin to carry it into the sign-off run.
