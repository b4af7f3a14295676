# Fine DAC mismatch moves the DCO off its range

With the 15 mV draws of the spacing bench, the DCO at band 3 and fine code 47, which give 4.01 GHz without mismatch in the search deck at tt, ran at 4.67, 3.84, 2.10 and 4.95 GHz for seeds 1 to 4. Seed 3 reached only 2.76 GHz at band 0 and fine code 63, the fastest codes, so its spacing was measured at 2.76 GHz and not at 4.0 GHz. The first spacing bench also failed on that seed, because its measurement windows were three cycles of 4.0 GHz and held only two edges of phase 0. The figures are from the frequency runs of the spacing bench (schematic, tt, logic held in reset).

| Draws at band 3, fine 47 | Seed 3 (GHz) | Seed 4 (GHz) |
|---|---|---|
| none | 4.011 | 4.011 |
| delay cells only | 3.933 | 4.065 |
| band banks only | 4.011 | 4.011 |
| fine DAC only | 1.815 | 4.591 |
| replica bias only | 4.357 | 4.301 |
| every drawn group | 2.100 | 4.946 |

## Cause

The fine DAC of these runs set its current from the difference of the gate voltages of Nunit (7 fins) and Nwide (480 fins) across Rdegen, about 0.1 V. The switched-capacitor reference now in analog/fine_dac.sp sets it by charge balance instead, and has not been run with draws. The offsets of the devices of that loop and of its mirrors add directly to this 0.1 V, so one draw of a few tens of millivolts halves or nearly doubles the DAC current and with it the ring's current. The band bank spans about 1.5 in frequency, which covers process and temperature but not this spread on top of them. The draws were not split further inside the DAC.

## Fix

Not made here, since the cells were left as they were for the spacing measurement. The reference had to depend less on a threshold difference, for example with a larger drop across the degeneration resistor or with longer devices in series for Nunit and Nwide, and the replica bias amplifier's offset (8% of frequency in these seeds) needs the same care. The spacing bench now sizes its windows from the frequency of the search run and counts the seeds more than 2% from 4.0 GHz in seeds_off_target.
