# Vernier rails at every corner

In the model bench the vernier search of every pair ends on a rail and sets vernier_fail at tt, ss and ff, so no settle time is printed. The worst pair is left 10.0, 5.8 and 11.5 ps from balance at tt, ss and ff (model bench, schematic).

## Cause

The trim deck of the model bench measures 0.102, 0.103 and 0.112 ps a trim code at tt, ss and ff, so the 63 codes span about plus or minus 3.3 ps. The untrimmed pair error alone is about 6 ps at tt (the replica runs slow, review R4), and the stated mismatch of 7 ps comes on top of it. The trim covers neither.

## Fix

Not made here. The trim bank must span at least plus or minus 12% of 3T/16 (about 5.6 ps at 4.0 GHz, review R3) on top of the replica's own error. The model bench reads the trim step from the circuit, so the row moves as soon as the trim bank changes.
