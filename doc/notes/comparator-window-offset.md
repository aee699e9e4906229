# Window comparator offset

Each window comparator now has an input pair of W = 60, L = 1 (nfet_01v8_lvt, 60 um²) and a mirror load of W = 15, L = 1.5 (pfet_01v8_lvt, W/L = 10). The pair has twice its first area. The mirror runs in strong inversion, where its gm is 0.32 to 0.41 of the pair's at the four corners (0.57 to 0.65 before), so a VT shift on a mirror device now moves the trip point a third as much as the same shift on the pair. Nothing else in the cell changed. The droop comparator, the ladder and the bias are as before.

## Fault

The specification asks that the upper and lower window edges stay at least 10 mV apart at the output, untrimmed, across the mismatch run (row `window_gap`). With each edge taken on the sense bench's 0.5 mV/us ramp, sample 16 missed it at every corner in the low range, and the gap's sigma was 5.8 to 6.1 mV against the 5 mV allowed by the architecture's budget for thresholds over temperature and mismatch.

## Cause

The sky130 models give a VT mismatch of 5.46 mV·um for nfet_01v8_lvt and 10.9 mV·um for pfet_01v8_lvt, twice as much. At W = 30, L = 1 the pair's difference has a sigma of 1.41 mV, and the mirror's 2.81 mV. The mirror ran near weak inversion, so its gm was 0.57 to 0.65 of the pair's and it added about 1.7 mV at the input. Each comparator was therefore near 2.2 mV of input offset sigma against the 1.8 mV planned, and the divider doubles it at the output.

A 5 mV source in series with one gate of both window comparators gave these shifts of the gap (schematic, tt, nominal devices, sense bench):

| Gate | High range | Low range | Factor per comparator |
|---|---|---|---|
| M1, pair | -20.05 mV | -20.06 mV | 1.00 |
| M4, mirror (first cut) | +11.34 mV | +12.14 mV | 0.57, 0.61 |
| M4, mirror (this cell) | +6.27 mV | +7.46 mV | 0.31, 0.37 |

The 30 samples of the landed circuit at tt (extracted) were then rerun with the mismatch of one group of devices removed. Removing the pair's mismatch moved the low-range gap by 4.10 mV rms over the samples, the mirror's by 4.02 mV and the second-stage pair's (M8, M9) by 0.66 mV. Sample 16 rose from 9.55 to 17.91 mV without the pair's mismatch and to 21.10 mV without the mirror's. With no lvt mismatch at all the gap's sigma was about 2.0 mV, which is what the ladder, the bias and the tails leave.

## Why the sense bench passed

The sense bench used to ramp VOUT at 37.5 mV/us with SEL_HI held high. The comparators lag a ramp, so each edge was read late and the gap wide, and the low range, where each window tail carries half its current, was never measured. On the first cut the 30-sample run then printed a smallest gap of 14.4 mV at ss_cold (sign-off run), while the new bench puts that sample's edges 9.69 mV apart in the high range and 8.47 mV in the low range (sample 16, `signoff sim` of the sense bench over 30 samples, extracted). The bench now locates each edge on a fast triangle and takes it on a 0.5 mV/us ramp from a few millivolts before it, in both ranges, and prints the smaller gap. Halving that ramp moved the nominal gap by 0.03 to 0.17 mV at the four corners (scratch copies of the deck, extracted core). A DC sweep was tried first and dropped, because under the sign-off's ngspice settings nearly every point of it needed gmin stepping, about 0.2 s a point.

## Fix

Both halves of the first stage had to improve, because the same 30 samples without the mirror's mismatch still had a gap sigma of 5.2 mV. The pair is wider rather than longer. At L = 2 it leaves weak inversion, loses 16% of its gm and raises the mirror's relative share. The mirror gets a lower W/L rather than a larger area, because its gate area sets the DIODE pole, and a lower gm at the same area costs less delay than a larger area at the same gm.

The drawn cell keeps its floorplan. The pair's fingers are 15 um wide (four per side, common centroid with end dummies), and the mirror's 3.75 um long by 1.5 um. The window cell grew from 44.2 x 59.6 um to 44.2 x 64.1 um. Extraction puts 18.7 fF of wiring on X (17.9 fF before), 22.9 fF on DIODE (22.1 fF) and 37.8 fF on TAIL (29.1 fF).

Candidate sizes were compared on the schematic at tt over 90 seeds of the sense bench, with the worst window delay of the comparator bench. Sigma is taken over the samples' `gap_mv`.

| Pair | Mirror | Gap sigma | Worst delay, high range | Worst delay, low range |
|---|---|---|---|---|
| 30 x 1 | 30 x 1 | 6.61 mV | 9.18 ns | 12.68 ns |
| 45 x 1 | 15 x 1.5 | 5.21 mV | 10.90 ns | 13.09 ns |
| 52.5 x 1 | 15 x 1.5 | 5.00 mV | 11.15 ns | 13.66 ns |
| 60 x 1 | 15 x 1.5 | 4.83 mV | 11.47 ns | 13.98 ns |
| 60 x 1 | 20 x 1.5 | 4.81 mV | 11.47 ns | 14.87 ns |
| 60 x 1 | 15 x 2 | 4.54 mV | 12.48 ns | 15.51 ns |
| 45 x 1.5 | 45 x 1.5 | 4.79 mV | 11.96 ns | 16.45 ns |

## Sense bench operating point

The first extracted run of this cell gave no low-range gap in 3 of 30 samples at ss_cold. In those samples ngspice fell back to true gmin stepping for the operating point and found NB at 1.26 V while EN held it low. The ladder's sink then pulled UP to 9 mV and MID 287 mV off its level, and the ladder's capacitors took about 8 us to recover. The fast triangle placed each edge up to 10 mV late, so the slow-ramp windows missed them. The landed cell hit the same fallback in sample 20 at ss_cold without losing a figure.

The sense bench now sets `gminsteps=20 srcsteps=20`, as the comparator bench does. Rerunning the landed cell's 30 samples with that option changed no smallest gap by more than 0.03 mV at any corner.

## Results

The sense bench's mismatch run (`signoff sim signoff/azul_rail.toml sense --corner CORNER --samples 30`, drawn core extracted) gave these figures. The extracted netlist changed, so each seed now draws different values for the cell's devices and a sample number before and after is not the same circuit.

| Corner | Smallest `gap_mv` before | Smallest `gap_mv` now | Sigma before | Sigma now | Smallest `droop_gap_mv` before | Now |
|---|---|---|---|---|---|---|
| tt | 9.55 mV (16, low) | 23.82 mV (21, high) | 5.79 mV | 4.57 mV | 14.98 mV | 21.21 mV |
| ss_hot | 9.47 mV (16, low) | 25.15 mV (21, high) | 5.86 mV | 4.47 mV | 15.11 mV | 21.65 mV |
| ss_cold | 8.47 mV (16, low) | 23.57 mV (7, low) | 6.11 mV | 4.95 mV | 13.19 mV | 19.32 mV |
| ff_cold | 9.18 mV (16, low) | 22.91 mV (21, high) | 5.81 mV | 4.69 mV | 14.70 mV | 20.44 mV |

Over 90 seeds at ss_cold (same deck, extracted) the gap's sigma fell from 7.01 to 4.76 mV and the smallest gap rose from 6.10 to 16.85 mV.

The nominal gap (`signoff sim signoff/azul_sense.toml sense`, extracted) is 29.26, 30.48, 28.91 and 28.52 mV at tt, ss_hot, ss_cold and ff_cold, against 29.00, 29.88, 28.72 and 28.29 mV before. `signoff run signoff/azul_sense.toml` ends SIGNOFF PASS, with DRC and LVS clean and the planted layout fault caught.

## Cost

The comparator bench (`signoff sim signoff/azul_rail.toml comparator`, extracted) gave these figures, before and now:

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| `window_rise_ns` | 12.15 / 12.41 | 13.37 / 13.45 | 11.90 / 12.73 | 10.99 / 11.62 |
| `window_fall_ns` | 13.16 / 15.70 | 13.88 / 16.58 | 14.56 / 17.55 | 12.58 / 15.01 |
| `window_low_rise_ns` | 17.49 / 18.49 | 19.77 / 21.05 | 16.35 / 17.36 | 15.87 / 16.62 |
| `window_low_fall_ns` | 15.52 / 18.89 | 15.72 / 19.73 | 17.70 / 20.53 | 15.01 / 18.06 |
| `droop_ns` | 8.24 / 8.24 | 9.81 / 9.79 | 8.15 / 8.15 | 7.27 / 7.27 |
| `offset_mv` | -0.10 / -0.07 | -0.10 / -0.08 | -0.06 / -0.04 | -0.10 / -0.07 |
| `slow_band_mv` | 0.47 / 0.61 | 0.39 / 0.64 | 0.64 / 0.73 | 0.48 / 0.60 |
| `slow_edge_ns` | 0.35 / 0.33 | 0.46 / 0.41 | 0.39 / 0.37 | 0.32 / 0.30 |
| `idd_hi_ua` | 46.72 / 47.34 | 47.27 / 48.07 | 42.60 / 41.78 | 46.31 / 46.83 |
| `idd_lo_ua` | 23.82 / 24.02 | 24.21 / 24.45 | 22.35 / 22.55 | 23.55 / 23.70 |

Every run kept two clean slow edges and no runts. The falling edge is the one that slowed, by 2.4 to 3.0 ns in the high range. The lower DIODE level takes Y's clamped low level down with it, so Y has further to travel to the trip of M17, and the wider pair adds to X.

The pair's gate load on UP and LO doubles, from about 138 to 264 fF at tt. The ladder's CUP and CLO were sized at ten times the window gate, and CBOT at CTOP less the tap gate load, so fast edges at the taps now divide a little short and lag MID by about R4 times the gate load, near 2 ns instead of 1 ns. On a 0.9 mV/ns ramp of VOUT through the sense core (extracted, nominal, high range) `above` now follows the DC edge by 15.39 ns at tt and 13.11 ns at ff_cold (13.76 and 11.93 ns before), and `below` by 22.33 and 21.52 ns (19.38 and 18.30 ns before). The bias bench still loads each window tap with a W = 30 gate. Note that the steady-state ripple grows with this delay. In the sign-off run of this release (`.ci/run`, drawn core extracted) `function` printed 48.2, 30.3, 42.3 and 65.6 mV of ripple at tt, ss_hot, ss_cold and ff_cold, against 35.1, 128, 80.0 and 64.4 mV in the release before, with the bias change in as well, so that run does not separate the two.

At ss, 1.62 V, -40 C with HI high and the inputs at 0.7 V (schematic operating point) DIODE sits at 0.727 V (0.832 V before) and TAIL at 0.129 V (0.106 V), so the pair keeps 0.6 V across it. The second stage loses headroom. Its tail node T2 falls from 0.118 to 0.047 V, and M8 carries 2.34 uA instead of 3.38 uA of its 4 uA. The low range keeps T2 at 0.121 V.

## Corner crossings

The comparator bench and 5 sense samples were run at the crossings of `bench/crossings.toml` (extracted). The figures before come from the same decks with the landed cell's extracted netlist. At ss, 1.62 V, -40 C with passives low and at ff, 1.98 V, -40 C with passives high the figures follow those of ss_cold and ff_cold. At ff, 1.62 V, 125 C the cost is larger:

| Figure | Before | Now |
|---|---|---|
| `window_rise_ns` | 9.44 | 6.85 |
| `window_fall_ns` | 18.19 | 25.51 |
| `window_low_fall_ns` | 18.18 | 22.56 |
| `offset_mv` | -0.59 | -0.98 |
| nominal `gap_hi_mv` / `gap_lo_mv` | 24.65 / 28.19 | 22.59 / 26.77 |

The high-range nominal gap there missed the crossing row of 27 mV before and still does. In 2 of the 5 samples the low range's lower edge now lies beyond the end of the bench's search window, 2 mV past the edge found on the fast triangle in the high range, so no gap is printed.

## Tried and dropped

| Change | Result |
|---|---|
| M17 at L = 0.5, to lower its trip and win back the falling edge (schematic) | `window_fall_ns` 12.0 ns at ff, 1.62 V, 125 C (18.4 ns without it), but `window_low_rise_ns` 15.4 ns at tt against 13.9 ns, and the offset there moved to +0.55 mV |
| M17 at L = 0.7 (schematic) | six runts and no clean edge on the slow triangle at ff, 1.62 V, 125 C |
| M8 and M9 at W = 2 or 4, to give T2 back its headroom at ss_cold (schematic) | T2 at 0.078 or 0.108 V, 0.3 to 0.7 ns more on the low-range delays. Not taken, since the gap met its row without it |
