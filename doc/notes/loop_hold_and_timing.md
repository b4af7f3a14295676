# Loop bench over its run budget

The whole run of commit ee790d8 took 104.4 minutes of wall clock on a machine 1.74 times slower than the reference, and the CI run after it did not finish within its 120 minutes. The loop bench set that time. Its full transistor settle at tt took 78.7 CPU minutes in one ngspice run, and the benches that rows name earlier (oscillator, spacing, model and power) held the cores for its first 14 minutes. The ff loop took 73.9 CPU minutes in the two-run form.

## Cause

Three parts of the bench cost more than they measure.

- The full settle at tt runs 24 reference cycles of the loop deck. The specification puts two runs in its place where a settle takes over 30 minutes a corner, and it took 45 reference minutes.
- Every transistor run of the two-run form held its codes 11.5 ns from power-up, the settling time of the ring at ss. At tt and ff the ring is within 30 ppm of its end value from 5 ns (settle runs of the loop bench, schematic), and at ss it still moves some tens of ppm a nanosecond at 11.5 ns.
- The timing run held the codes for two reference periods after the hold, so that two stop edges gave the ring frequency, and then waited a quarter period for the TDC taps.

## Fix

- The loop bench runs the two-run form at tt as well. `make lock` runs the full settle, outside the sign-off run.
- The hold is 7 ns at tt and ff and stays 11.5 ns at ss.
- The timing run is a held run, as the full settle uses for its preset, that ends with the hold. It holds the whole fine code of the preset, so that the dither does not move the ring, reads the ring frequency from the phases over the last 1.5 ns, and places its reference edge a quarter period before the end for the tap times. The behavioural fit takes that code and frequency as its anchor.
- The stall ladder goes on to 1.5 ps, so a run that stalls at 2 ps runs again there instead of failing.

Own runs of `signoff sim signoff/hanvern.toml loop --corner C` on commit 326fadd (schematic):

| Corner | CPU minutes (before) | lock_spread_ps | start_error_ps | phase_step_error_pct | Stalls |
|---|---|---|---|---|---|
| tt | 38.6 (78.7, full settle) | 2.026 | 40.25 | 13.15 | 0 |
| ss | 36.2 (52.3) | 0.965 | 42.79 | 8.52 | 0 |
| ff | 50.1 (73.9) | 1.847 | 44.23 | 18.03 | 0 |

phase_step_agreement is met at every corner there. The ff figure is not robust to the hold, though. With the codes held 11.5 ns at ff and the same timing run it gave 66.1% (56.4 CPU minutes), and earlier runs at ff gave 6.99 to 57.0% with the time step of the timing run. The same change with the old timing run at tt gave 20.87% with a 7 ns hold and 34.67% with 11.5 ns.

## Runs that did not help

- The ff transistor cycles at 3 ps (a copy of the cycles deck of the whole run of commit ee790d8) ended at 21.2 ns of their 51.9 without an error message, so ff keeps 2 ps there.
- The ff spacing search at 2 ps stalled in two of its first four seeds (at 11.2 and 8.1 ns), which costs more than the larger step saves, so it keeps 1.5 ps. Its seeds run two at a time instead.
- A 7 ns hold at ff with the old timing run stalled at 3 ps just after the reference edge and at 2 ps at the end time, on the output bridge of the logic.
