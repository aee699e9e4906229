# Block benches at the range crossings

The four locked corners pair each process with one supply and one setting of the passives (tt; ss_hot, ss_cold and ff_cold, with res and cap chosen for each corner's concern). The specification's ranges also allow fast silicon at low supply and hot, and passives that work against the transistors. Each block's shortest bench was run once at these crossings, outside CI:

| Crossing | Process | VIN | Temperature | res | cap |
|---|---|---|---|---|---|
| ss_cold_rc_low | ss | 1.62 V | -40 C | low | low |
| ff_hot_low_vdd | ff | 1.62 V | 125 C | high | high |
| ff_cold_rc_high | ff | 1.98 V | -40 C | high | high |

The bias bench sweeps -40, 27 and 125 C inside every run, so for the bias each crossing sets the process, supply and passives, and the temperature comes from the bench.

## How the runs were made

The corners above are defined in `bench/crossings.toml`, a configuration of kind models outside `signoff/`, with the same cells, benches and `[spice]` options as `signoff/azul_rail.toml` and with the block budgets of the architecture as its rows. It does not include the locked limits, and CI does not run it. `make crossings` runs every block bench at the three crossings.

The runs used the sources of commit 31647f1. The comparators were extracted from their drawn layout, and the bias, ladder, drivers, switches and output capacitor were schematics. The sense bench ran the nominal devices and five mismatch samples at each crossing, so its sample figures are a spot check, not a statistic. The bias and the ladder have been drawn since, so `make crossings` now simulates them extracted. It has not been rerun on the drawn cells.

## Results

Figures are as the benches print them. For the bias, IT·R is given at -40, 27 and 125 C, and the other figures are the worst over the three temperatures.

| Block | Crossing | Figures | Works | Budget |
|---|---|---|---|---|
| Bias | ss_cold_rc_low | `loop_pm_deg` 94.2, IT·R 7.21, 7.39, 7.70 mV (spread 3.6%), `ready_ns` 112, `ibias_ua` 5.13, IT 1.22 to 1.25 uA | yes | current missed (5.13 against 4 uA), IT·R and READY met |
| Bias | ff_hot_low_vdd | `loop_pm_deg` 92.8, IT·R 6.93, 7.08, 7.29 mV (spread 2.7%), `ready_ns` 73.0, `ibias_ua` 3.55, IT 0.815 to 0.832 uA | yes | met |
| Bias | ff_cold_rc_high | `loop_pm_deg` 92.3, IT·R 7.37, 7.47, 7.61 mV (spread 1.8%), `ready_ns` 50.7, `ibias_ua` 3.77, IT 0.857 to 0.863 uA | yes | met |
| Comparators | ss_cold_rc_low | `window_ns` 14.6 (rise 11.9, fall 14.6), low range 16.4 and 17.7, `droop_ns` 8.15, `offset_mv` -0.06, two clean edges, supply 42.6, 22.3 and 22.8 uA | yes | window missed (14.6 against 5 ns), droop missed (8.15 against 8 ns) |
| Comparators | ff_hot_low_vdd | `window_ns` 18.2 (rise 9.44, fall 18.2), low range 16.0 and 18.2, `droop_ns` 8.43, `offset_mv` -0.59, two clean edges, supply 50.2, 25.9 and 26.2 uA | yes | window missed (18.2 against 5 ns), droop missed (8.43 against 8 ns) |
| Comparators | ff_cold_rc_high | `window_ns` 12.6 (rise 11.0, fall 12.6), low range 15.9 and 15.0, `droop_ns` 7.27, `offset_mv` -0.10, two clean edges, supply 46.3, 23.5 and 23.8 uA | yes | window missed (12.6 against 5 ns), droop met |
| Switch | ss_cold_rc_low | `ihi_ua` 89.4, `ilo_ua` 11.0, ratio 8.11, gate fall 0.198 and rise 0.320 ns, `cout_pf` 443 | yes | output capacitor missed (443 against 445 pF), unit currents met (89.3 and 10.7 uA needed), gate edges met |
| Switch | ff_hot_low_vdd | `ihi_ua` 128, `ilo_ua` 16.1, ratio 7.93, gate fall 0.244 and rise 0.328 ns, `cout_pf` 562, `ileak_hi_na` 0.127 | yes | output capacitor missed (562 against 555 pF), the rest met |
| Switch | ff_cold_rc_high | `ihi_ua` 166, `ilo_ua` 21.0, ratio 7.93, `ihi_ff_ua` 357, gate fall 0.178 and rise 0.269 ns, `cout_pf` 562 | yes | output capacitor missed (562 against 555 pF), the rest met |
| Sense core | ss_cold_rc_low | nominal `gap_mv` 32.5, `droop_gap_mv` 30.1. Samples: `gap_mv` 28.7 to 41.0, `droop_gap_mv` 20.5 to 33.0 | yes | met |
| Sense core | ff_hot_low_vdd | nominal `gap_mv` 30.2, `droop_gap_mv` 32.1. Samples: `gap_mv` 25.2 to 38.1, `droop_gap_mv` 24.0 to 37.4 | yes | met |
| Sense core | ff_cold_rc_high | nominal `gap_mv` 33.6, `droop_gap_mv` 30.8. Samples: `gap_mv` 29.2 to 42.1, `droop_gap_mv` 21.1 to 33.5 | yes | nominal window missed (33.6 mV against 27 to 33 mV), gap and droop spacing met |

Every block works at every crossing. The bias starts, settles inside its design range and keeps its loop margin, the comparators give two clean edges on the slow triangle, the switches carry the current that the budget needs, and the sense core keeps its window and droop spacing in every sample. The budgets used are the architecture's. For the sense core they are a nominal window of 27 to 33 mV, the specification's gap of at least 10 mV, and a droop spacing of at least 14 mV (the dip below LO at ff_cold).

## Cases to mend or list

- **Bias current.** The bias draws 5.13 uA at ss_cold_rc_low, because low res raises IT to 1.22 uA. It also exceeds the 4 uA budget at the locked tt (4.24 uA) and ff_cold (5.01 uA) corners, so this is not special to the crossing.
- **Window comparator delay.** The window path takes 12.6 to 18.2 ns against 5 ns, which is the open item on window speed. The slowest case is the falling edge at ff_hot_low_vdd (18.2 ns, against 12.6 ns at ff_cold_rc_high), so fast and hot at low supply is the crossing to track for ripple.
- **Droop comparator delay.** It is 8.15 ns at ss_cold_rc_low and 8.43 ns at ff_hot_low_vdd against 8 ns. The 200 mV undershoot limit allows 14 ns for the whole droop path, which leaves under 6 ns for the decoder, driver and switch gate at ff_hot_low_vdd.
- **Output capacitor.** `cout_pf` is 443 pF at low cap and 562 pF at high cap, outside the 445 to 555 pF of the budget. The locked corners give the same figures (443 pF at ss_hot and ff_cold, 562 pF at ss_cold), so the budget's range is narrower than the kit's cap corners. The undershoot budget assumes 445 pF and should be redone at 443 pF.
- **Window width.** The nominal window is 33.6 mV at ff_cold_rc_high. Note that the sense bench's gap includes the comparators' delay on its 0.0375 mV/ns triangle. A delay of 15 ns adds about 0.6 mV at each edge, so the static edges lie about 1 mV closer together.
- **High switch unit at ss and cold.** 89.4 uA against the 89.3 uA that 5 mA from 56 units needs. This is met, with a margin of 0.2%, and it is the same at the locked ss_cold corner.

## Rerun on the drawn bias and ladder

`make crossings` was run again on the sources of commit da5defe, with the bias, ladder and comparators all extracted from their drawing. The comparator and switch figures are unchanged from the table above. The bias and sense core gave:

| Block | Crossing | Figures | Budget |
|---|---|---|---|
| Bias | ss_cold_rc_low | `loop_pm_deg` 97.2 at 27 C, IT·R spread 3.56%, READY 120 ns, `ibias_ua` 4.95 | current missed (4.95 against 4 uA), the rest met |
| Bias | ff_hot_low_vdd | IT·R spread 2.80%, READY 74 ns, `ibias_ua` 3.49 | met |
| Bias | ff_cold_rc_high | IT·R spread 2.13%, READY 49 ns, `ibias_ua` 3.70 | met |
| Sense core | ss_cold_rc_low | nominal `gap_mv` 33.0, `droop_gap_mv` 29.2. Samples: `gap_mv` 28.8 to 40.3, `droop_gap_mv` 23.1 to 30.5 | nominal window missed (33.0 against 27 to 33 mV), gap and droop spacing met |
| Sense core | ff_hot_low_vdd | nominal `gap_mv` 32.4, `droop_gap_mv` 32.3. Samples: `gap_mv` 28.6 to 38.4, `droop_gap_mv` 27.0 to 33.4 | met |
| Sense core | ff_cold_rc_high | nominal `gap_mv` 35.5, `droop_gap_mv` 29.8. Samples: `gap_mv` 31.0 to 43.1, `droop_gap_mv` 23.5 to 31.1 | nominal window missed (35.5 against 27 to 33 mV), gap and droop spacing met |

With the bias and ladder drawn, the nominal window at ff with high passives is about 2 mV wider than with their schematics (35.5 against 33.6 mV). The gap and the droop spacing keep a wide margin in every sample. Before this run the target stopped at the first block that missed a budget, so the sense core was not reached. It now runs both sets and fails afterwards if either missed.

## Not run

The whole-regulator benches were not run at the crossings. The crossing of ss, 1.62 V and 125 C with low passives was not run.

## Rerun with the edges on slow ramps

`make crossings` was run again with the sense bench taking each edge on a 0.5 mV/us ramp in both ranges, the window pair at W = 60 with its mirror in strong inversion, and CDRIVE at 17 x 17 um, everything in the sense core extracted. The window figures above came from the old 37.5 mV/us triangle and read each edge late. The bias bench now times the reference until it holds 90% of its final value on EN edges of 0.3 to 1 ns.

| Block | Crossing | Figures | Budget |
|---|---|---|---|
| Bias | ss_cold_rc_low | 90% held from 46.0 ns, READY 113 ns, IT·R spread 3.57%, `loop_pm_deg` 93.5, `ibias_ua` 4.95 | current missed (4.95 against 4 uA), the rest met |
| Bias | ff_hot_low_vdd | 90% held from 28.7 ns, READY 88 ns, IT·R spread 3.07%, `ibias_ua` 3.49 | met |
| Bias | ff_cold_rc_high | 90% held from 14.7 ns, READY 60 ns, IT·R spread 2.40%, `ibias_ua` 3.71 | met |
| Comparators | all three | window path 15.0 to 25.5 ns (slowest the low-range fall at ff_hot_low_vdd), droop path up to 8.44 ns | window and droop delay missed |
| Sense core | ss_cold_rc_low | nominal `gap_mv` 28.5, `droop_gap_mv` 28.4. Samples: `gap_mv` 25.0 to 34.7, `droop_gap_mv` 20.0 to 31.9 | met |
| Sense core | ff_hot_low_vdd | nominal `gap_mv` 22.95 (high range; 26.8 low), `droop_gap_mv` 29.7. Samples: `gap_mv` 21.1 to 29.2, `droop_gap_mv` 22.1 to 33.2 | nominal window missed (22.95 against 27 to 33 mV), gap and droop spacing met |
| Sense core | ff_cold_rc_high | nominal `gap_mv` 29.2, `droop_gap_mv` 29.5. Samples: `gap_mv` 25.4 to 35.9, `droop_gap_mv` 20.8 to 33.4 | met |

The narrow window at ff, 1.62 V, 125 C was narrow before the comparator change as well (24.65 mV with the new bench, the note on the window comparator offset), and the output capacitor misses its budget as in the table above.
