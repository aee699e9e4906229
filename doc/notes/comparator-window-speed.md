# Comparator speed after extraction

The window comparator's delay splits into three integrations that follow each other: the first stage charges X, the second stage moves Y to the level at which M17 trips, and Z then slews against its NB sink. The figures below are for the high range at ff_cold on the drawn cell. They come from the comparator bench's deck rerun to 220 ns with the inner nodes saved, which puts each total within 0.2 ns of the bench's own figure.

| Edge | Cell | X reaches DIODE | Y to the trip of M17 | Z and buffer | Total |
|---|---|---|---|---|---|
| Rising | before | 7.4 ns, from 61 mV under DIODE just before the crossing | 3.6 ns, from 1.89 V to about 1.3 V | 0.2 ns | 11.2 ns |
| Rising | now | 7.8 ns, from 62 mV | 2.6 ns | 0.2 ns | 10.6 ns |
| Falling | before | rests at DIODE | 7.6 ns, from 1.05 V until Z leaves its rail | 4.8 ns at 2 uA | 12.4 ns |
| Falling | now | rests at DIODE | 6.0 ns | 3.6 ns at 6 uA | 9.6 ns |

On the rising edge the M15 clamp still holds X 54 to 58 mV under DIODE as the input crosses. At 0.45 mV/ns each side of the pair gives about 0.43 mS, and X behaves as about 77 fF: 27 fF of devices, 18 fF of wiring, and about 20 fF that M15 and M9 couple in from Y, which falls while X rises. That takes 6.5 ns from first principles and 7.4 ns in the run. On the falling edge the M16 loop holds Y near 1.05 V, and Y must rise about 0.7 V before M17 lets Z fall. Z then falls on 2 uA alone, so each femtofarad on Z costs about 0.4 ns.

Extra capacitance was added to one node at a time to find out which nodes are worth shrinking. These runs used the schematic with the extracted wiring of the earlier drawing added, which matched the drawn cell within about 0.3 ns. They were made outside the bench set.

| Node | Rising (ns/fF) | Falling (ns/fF) |
|---|---|---|
| X | 0.045 | 0.02 |
| Y | 0.08 | 0.11 |
| Z | 0.05 | 0.42 |
| DIODE | 0.003 | 0.006 |

## Changes

The first stage, its clamps and its tails are unchanged, so the input offset does not move. The current goes into the second stage and Z, where it costs nothing at rest in the low range, except in the droop cell.

| Cell | Device | Before | Now | Reason |
|---|---|---|---|---|
| window | M13, HI half of the second-stage tail | 4 units | 12 units | Y slews about twice as fast in the high range, and the low range draws no more |
| window | M14 | W = 1 | W = 2 | carries 12 uA with a few mV across |
| both | M8, M9 | W = 1 | W = 2 | stays near weak inversion at the higher current |
| window, droop | M10, M11 | W = 1 | W = 2, W = 3 | keeps D2 in headroom at the higher current |
| window | M18, Z sink | 2 units | 6 units | Z falls within about 1 ns |
| window | M20, hold | 1 unit | 2 units | the hysteresis keeps its share of the sink |
| window, droop | M17 | W = 1 | W = 2, W = 3 | Z trips after a shorter fall of Y |
| droop | M12, second-stage tail | 4 units | 12 units | Y slews fast enough for the 8 ns budget at ss_hot |

The droop cell keeps its 2 uA sink and 1 uA hold, so its release edge stays as fast as before (10.5 ns before and 10.4 ns now at ff_cold, from the same rerun with inner nodes).

In the drawing, the lower row of the second stage grew by the new units. The top row of the window cell was moved right (indent 13.3 um), and the lower row of the droop cell was moved left (shift 2.6 um), so that M9, M8 and M18 sit under the devices that they connect to. Wiring went up from 5.5 to 6.0 fF on Y and from 4.9 to 6.8 fF on Z in the window cell, and X went from 17.9 to 19.1 fF. In the droop cell Y went from 5.6 to 6.6 fF and Z from 4.9 to 5.4 fF. The window cell is now 54.7 x 61.5 um and the droop cell 45.8 x 56.7 um.

## Current

| Supply | Before | Now |
|---|---|---|
| Window comparator, high range, at rest | 46.7 uA | 54.5 uA |
| Window comparator, low range, at rest | 23.8 uA | 23.8 uA |
| Droop comparator, at rest | 24.1 uA | 31.9 uA |
| Window Z sink while its output is high | 2 uA | 6 uA |

The figures are `idd_hi_ua`, `idd_lo_ua` and `idd_droop_ua` at tt. The low range gains 8 uA at rest from the droop cell, so the three comparators now draw about 79.5 uA in the low range, against 60 uA of tails and 6 uA of buffers in the architecture's estimate. The quiescent row has not been measured, because `light` still reaches its point limit first.

## Results

The delays come from `signoff sim signoff/azul_rail.toml comparator --corner tt,ff_cold,ss_hot -j 2`, once as drawn and once with `--schematic`, before and after the change. Each entry gives extracted / schematic.

| Figure | tt before | tt now | ff_cold before | ff_cold now | ss_hot before | ss_hot now |
|---|---|---|---|---|---|---|
| `window_rise_ns` | 12.2 / 8.92 | 11.7 / 8.97 | 11.0 / 7.99 | 10.6 / 7.90 | 13.4 / 10.0 | 13.0 / 10.1 |
| `window_fall_ns` | 13.2 / 9.18 | 10.4 / 8.14 | 12.6 / 8.59 | 9.74 / 7.56 | 13.9 / 10.1 | 10.9 / 8.58 |
| `window_low_rise_ns` | 17.5 / 12.7 | 18.1 / 13.6 | 15.9 / 11.3 | 16.0 / 11.7 | 19.8 / 14.5 | 20.8 / 15.8 |
| `window_low_fall_ns` | 15.5 / 10.9 | 13.6 / 10.5 | 15.0 / 10.4 | 13.1 / 9.95 | 15.7 / 11.1 | 13.4 / 9.91 |
| `droop_ns` | 8.24 / 5.89 | 6.61 / 5.08 | 7.27 / 5.24 | 5.85 / 4.54 | 9.81 / 6.91 | 7.85 / 5.91 |
| `slow_edge_ns` | 0.35 / 0.22 | 0.32 / 0.21 | 0.32 / 0.19 | 0.31 / 0.19 | 0.46 / 0.27 | 0.43 / 0.26 |
| `offset_mv` | -0.10 / -0.08 | -0.01 / -0.03 | -0.10 / -0.09 | -0.04 / -0.05 | -0.10 / -0.11 | +0.05 / +0.05 |

`slow_edges` stays at 2 and `slow_runts` at 0 at every corner. The droop path now meets its 8 ns at ss_hot. The window path takes 10.6 ns at ff_cold, so it still misses its 5 ns by 5.6 ns, and the rising edge is now the slower one. The low range rises 0.1 to 1.0 ns later than before, because its second stage still runs on 4 uA while Y carries the wider M17 and M9. `function` has not been rerun, so the ripple at ff_cold is not measured with these cells.

The window gap over 30 mismatch samples on the drawn core comes from `signoff sim signoff/azul_rail.toml sense --samples 30 --corner tt,ss_hot,ss_cold,ff_cold -j 2`, before and after.

| Corner | Smallest gap before | Smallest gap now | Sigma before | Sigma now | Smallest droop spacing now |
|---|---|---|---|---|---|
| tt | 17.0 mV | 18.3 mV | 5.82 mV | 5.93 mV | 25.1 mV |
| ss_hot | 18.3 mV | 20.5 mV | 5.84 mV | 5.85 mV | 27.7 mV |
| ss_cold | 14.4 mV | 15.5 mV | 6.08 mV | 6.29 mV | 23.9 mV |
| ff_cold | 15.7 mV | 16.3 mV | 5.82 mV | 6.01 mV | 23.8 mV |

The sigma moved by +0.01 to +0.21 mV. The extracted netlists number their devices anew, so a sample does not draw the same offsets before and after, and the sigma of 30 samples is only known to about 13%. A run of 100 samples at ss_cold (`--samples 100 --corner ss_cold`) gives a sigma of 6.98 mV before and 6.96 mV now, with the smallest gap at 12.1 mV before and 15.5 mV now. The pair, mirror and tails are unchanged, and the wider M8 and M9 can only lower the second stage's share of the offset. Note that at 100 samples the sigma is 0.9 mV above the 30-sample figure at the same corner, in both cells.

## Tried and dropped

| Change | Result at ff_cold, schematic with extracted wiring |
|---|---|
| M15 body on X, in an isolated p-well | rising edge 0.8 ns faster. Y then rests near 1.81 V, where M11 leaves the second stage little gain, so X still rests 33 mV under DIODE. It would also need a deep n-well |
| M8 to M11 at twice their length | 0.8 ns slower on both edges |
| M17 as a pfet_01v8 at L = 0.15 | Z trips while Y is still held by M16, which gives 1 mV of offset and 1.5 ns slow edges |
| Pair and mirror at W = 15, L = 2 | falling edge 3 ns slower, from the slower DIODE pole |
| M15 at W = 8 | no faster, because the lower clamp gap is paid back in load on Y |
| Window tail of 80 uA in the high range | rising edge 8.7 ns, but RANGE would then switch three quarters of the tail, or the low range would exceed its quiescent budget |

The remaining window delay is set by the first stage and by the swing of Y between its two clamped levels, which is about 0.8 V. Closing the 5 ns needs a low clamp whose level tracks DIODE, so that X rests within a few millivolts of it, and a second stage whose output rests close to the trip of M17 on both sides.
