# DCO range at the crossings

The reference current is the gate voltage difference of two devices in weak inversion across Rdegen, so it rises with temperature and falls with the resistor scale. At fine 0 the DAC draws the currents below (DC operating point of the DAC and replica bias, schematic).

| Corner | DAC current at fine 0 (uA) |
|---|---|
| tt | 150.9 |
| ss | 167.6 |
| ff | 144.0 |
| ss cold | 96.2 |
| ff hot | 251.4 |

That holds the range at tt, ss and ff, but at the crossings it moves the wrong way. The crossing bench gave 2.807 GHz at ss cold on band 0 at fine 63 and 4.118 GHz at ff hot on band 15 at fine 0 (schematic), against at least 4.0 and at most 3.0 GHz.

The cause is not the kind of reference. Ss hot and ff hot share vdd and temperature, and ss hot needs a higher current than ff hot to reach 4.0 GHz on band 0, while its resistors are 1.5 times larger and its transistors slower. A current set by a resistor, by thresholds or by both falls from ff to ss. The fix is a wider band range in band_bank, so that each crossing can be met with the current that the main corners need. Until then both rows are listed as pending with these figures.
