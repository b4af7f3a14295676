# Fine gain read in short windows

The loop bench reads the fine gain from fine 16 and fine 48 in the windows of deck.frequencies, where the fine 48 window starts 1.5 ns after the code step. With the vdd-independent reference that reading is low, because the frequency is still moving at the end of the window. The same pair of codes, once at the end of the standard 6 ns power-up and once after 20 ns, gave these gains at the band holding 4.0 GHz (clocking deck of the oscillator bench, schematic).

| Corner | Band | Standard windows (MHz/LSB) | After 20 ns (MHz/LSB) | From the fine 0 and 63 table (MHz/LSB) |
|---|---|---|---|---|
| tt | 3 | 5.644 | 5.193 | 7.468 |
| ss | 1 | 3.660 | 3.153 | 5.638 |

At tt fine 16 read 3.797 GHz at 6 ns and 3.798 GHz at 20 ns, so the power-up has settled, and the error comes from the code step itself. A code step moves the source drains of the switched units, which couple into vref, and the reference loop and the replica bias then take longer than the window to recover. The cause is not yet confirmed on a smaller deck. Candidate fixes are a capacitor on vref large enough to hold it through a step while the loop still comes up within the power-up, and switches placed so that a step does not move any node that couples into vref.
