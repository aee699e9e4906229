# Bias reference sag after the start-up kick

On the EN edge, CKICK lifts KICK and MN11 pulls PCORE to ground. MP1 then charges DRIVE, the follower MN7 lifts NCORE, and MN9 ends the kick once the core conducts. From there the follower loop (MN1, CDRIVE on DRIVE, MN7, R2 on NCORE) settles the core to its operating point. The reference that sets the thresholds is the ladder's PB-mirrored source current, `i(vladder)` in the bias testbench, and the `bias_startup` row holds it within 90% of its final value from 500 ns after EN onward.

## Fault

On the drawn bias and ladder as landed (commit f69b935), the reference at ff_cold fell back under 90% after the kick and held 90% only from 705 ns (-40 C) and 775 ns (27 C). At ff, 1.98 V, -40 C with passives high it held 90% from 800 to 893 ns. The other corners held it within 21 to 71 ns. The table gives the worst figure over the three EN edges and three temperatures of the bias testbench, from `signoff sim signoff/azul_rail.toml bias --corner CORNER` and, for the crossings, `signoff sim bench/crossings.toml bias --corner CORNER`, both on the extracted cells.

| Corner | `bias_up_ns` | `bias_low_pct` |
|---|---|---|
| tt | 21.2 | 100.7 |
| ss_hot | 65.3 | 101.6 |
| ss_cold | 35.9 | 102.2 |
| ff_cold | 775.5 | 71.5 |
| ff_cold_rc_high | 893.0 | 59.3 |
| ss_cold_rc_low | 70.9 | 100.6 |
| ff_hot_low_vdd | 28.1 | 102.1 |

## Why the benches passed

`wakeup` and the bias testbench took the first rising crossing of 90%, which falls inside the kick, before the sag, and they drove EN with a 1 ns edge through 1 kohm, with which ff_cold at -40 C did not sag. Both now time the reference until it last rises through 90% of its final value, and print no time if it falls below that level again. The bias testbench runs EN edges of 0.3, 0.5 and 1 ns through 500 ohm at a 0.1 ns maximum step and takes the final value 1.4 to 1.5 us after EN. `wakeup` takes it 0.7 to 0.8 us after EN, because its run stops at a fixed count of time points and at tt reached only 0.99 us.

## Cause

The traces below come from a scratch deck that holds the bias testbench's circuit (bias, ladder, gate and tail loads, 500 ohm EN source) with the extracted netlist of the run above, one temperature and one EN edge at a time, with a 0.1 ns maximum step. This one is ff_cold, -40 C, with a 0.5 ns edge. The reference is given as a percentage of its value 1.42 to 1.52 us after EN.

| Time (ns) | DRIVE (V) | NCORE (V) | KICK (V) | PVGS (V) | Reference (%) |
|---|---|---|---|---|---|
| 30 | 1.643 | 0.708 | 1.326 | 1.276 | -35 |
| 35 | 1.550 | 0.876 | 0.000 | 1.310 | 157 |
| 50 | 1.134 | 0.661 | 0.000 | 1.465 | 191 |
| 80 | 1.178 | 0.465 | 0.010 | 1.520 | 311 |
| 150 | 1.219 | 0.493 | 0.120 | 1.431 | 184 |
| 300 | 1.263 | 0.528 | 0.353 | 1.426 | 102 |
| 500 | 1.310 | 0.565 | 0.497 | 1.420 | 82 |
| 800 | 1.354 | 0.601 | 0.014 | 1.417 | 93 |
| settled | 1.361 | 0.607 | 0.011 | 1.417 | 100 |

The kick ends with NCORE about 0.27 V above its operating point. MN1 then draws far more than the PCORE mirror gives MP1, and it discharges DRIVE at tens of millivolts a nanosecond. The follower can only source current, so once DRIVE falls faster than NCORE, MN7 turns off (DRIVE less NCORE is 0.47 V at 50 ns against a VGS of about 0.75 V) and NCORE decays through R2 alone, with a time constant of about 55 ns. By the time NCORE is back at its operating point, DRIVE is already 0.23 V below its own. NCORE follows DRIVE down to DRIVE less one VGS and settles 0.14 V low. There the core carries a small fraction of its current, and the net current into CDRIVE is about 0.1 uA, so DRIVE climbs at only 0.2 to 0.4 mV/ns. The core is rescued by the re-kick through MP19, which lifts KICK at about 1.5 mV/ns and reaches the gate threshold of MN11 only after 300 to 500 ns. The reference is high until about 300 ns only because NB still carries the charge that MP3 put on it during the kick.

Two explanations were tested against this trace:

- CDRIVE recharged slowly after the kick. That is true of the sagged state, but a smaller CDRIVE makes the sag worse. With CDRIVE at 6 x 6 um, NCORE fell to 0.20 V, the reference held 90% from 618 ns and READY took 177 ns. With 16 x 16 um the sag was gone. The sag comes from CDRIVE being too small for MN1's pull-down after the kick, not too large.
- The re-kick through MP19 is weak and late. It sets the pace of the recovery but is not the cause. MP19 three times wider also removed the sag at ff_cold, -40 C (90% held from 13 ns), but it adds its current to the static draw at every corner (`ibias` 4.99 against 4.70 uA). With MP19 removed, the core at ff, 1.98 V, 27 C with passives high stayed sagged to the end of the run, with 0.53 uA of reference against 0.82 uA.

## Fix

CDRIVE is now 17 x 17 um (0.59 pF at tt, from 0.25 pF), in the schematic and the drawing. DRIVE then falls slowly enough after the kick that R2 brings NCORE down with it, the follower stays on or catches NCORE above its operating point, and the core settles from above. The same trace with the new drawing holds NCORE at 0.639 V at 80 ns and 0.625 V at 150 ns, and never below 0.607 V. Nothing else changed. The bias cell's area in `signoff run signoff/azul_sense.toml` grew from 12,059 to 12,634 um².

The size is a compromise. The same scratch deck, with the capacitor edited in the extracted netlist, gave the figures below. The dip is the lowest NCORE after the kick less its final value at ff, 1.98 V with passives high, over EN edges of 0.1 to 0.3 ns and 0, 27, 50 and 80 C. READY and the MID offset (MID less half of VOUT, 200 ns after EN) are at ss_cold, -40 C with a 1 ns edge. The dips for 11, 13 and 14 um come from the extraction as landed, everything else from the new one, whose DRIVE wiring is 63 fF against 45 fF. The 15 and 18 um rows were run at -40 and 27 C only.

| CDRIVE (um) | Worst NCORE dip (mV) | READY at ss_cold (ns) | MID offset at 200 ns (mV) |
|---|---|---|---|
| 11 | 270, sagged | 86.5 | -17.4 |
| 13 | sagged, 90% held from 1170 ns | | |
| 14 | 100, reference down to 91% | | |
| 15 | 57 | 107.6 | |
| 16 | 33 | 115.3 | -38.0 |
| 17 | 5 | 122.9 | -43.4 |
| 18 | 0 | 130.5 | -49.2 |

Below 14 um the core falls into the sag. Each step in size adds about 7 ns to READY at ss_cold, because MP1 charges the larger capacitor during the kick, and it adds charge that MP3 puts on NB (see the open points).

## Results

Every figure is the worst of -40, 27 and 125 C from the bias testbench on the extracted bias and ladder, `signoff sim signoff/azul_rail.toml bias --corner CORNER` for the four corners and `signoff sim bench/crossings.toml bias --corner CORNER` for the three crossings, run from commit f69b935 (before) and from the work tree with this change (after). `bias_up_ns` and `bias_low_pct` are the worst over the 0.3, 0.5 and 1 ns edges.

| Corner | `bias_up_ns` before | after | `bias_low_pct` before | after | `ready_ns` before | after |
|---|---|---|---|---|---|---|
| tt | 21.2 | 21.7 | 100.7 | 101.8 | 80.3 | 77.1 |
| ss_hot | 65.3 | 44.2 | 101.6 | 103.4 | 127.1 | 110.9 |
| ss_cold | 35.9 | 36.5 | 102.2 | 104.7 | 95.2 | 122.5 |
| ff_cold | 775.5 | 16.0 | 71.5 | 100.5 | 70.7 | 51.5 |
| ff_cold_rc_high | 893.0 | 14.7 | 59.3 | 102.2 | 56.3 | 60.5 |
| ss_cold_rc_low | 70.9 | 46.1 | 100.6 | 101.4 | 124.7 | 113.4 |
| ff_hot_low_vdd | 28.1 | 28.7 | 102.1 | 104.3 | 79.1 | 88.2 |

| Corner | `ibias_ua` before | after | `loop_pm_deg` before | after | `itr_spread_pct` before | after |
|---|---|---|---|---|---|---|
| tt | 4.140 | 4.138 | 94.5 | 92.8 | 2.94 | 3.16 |
| ss_hot | 3.678 | 3.681 | 95.0 | 93.2 | 3.57 | 3.75 |
| ss_cold | 3.678 | 3.683 | 94.1 | 92.6 | 3.68 | 4.01 |
| ff_cold | 4.906 | 4.906 | 95.2 | 93.3 | 2.53 | 2.37 |
| ff_cold_rc_high | 3.707 | 3.707 | 93.8 | 92.4 | 3.80 | 2.33 |
| ss_cold_rc_low | 4.946 | 4.947 | 95.5 | 93.5 | 3.62 | 3.58 |
| ff_hot_low_vdd | 3.489 | 3.492 | 94.3 | 92.7 | 3.00 | 3.08 |

At the four corners the follower loop now crosses over at 0.9 to 1.6 MHz, against 2.1 to 3.8 MHz before. The small moves in `itr_spread_pct` are not a DC change. The testbench takes IT·R 1.42 to 1.52 us after EN, when MID is still a few millivolts from its settled value (see the open points). `ibias_ua` still misses the 4 uA budget at ss_cold_rc_low, as before.

The nominal window gap on the extracted sense core (`signoff sim signoff/azul_sense.toml sense`, four corners) was 29.0, 29.88, 28.72 and 28.29 mV at tt, ss_hot, ss_cold and ff_cold before, and is 29.0, 29.87, 28.76 and 28.29 mV after.

## EN edges from 0.1 to 100 ns

The scratch deck was run on the new extracted cells with EN edges of 0.1, 0.2, 0.3, 0.5, 0.7, 1, 2, 3, 10, 30 and 100 ns at -40, 27 and 125 C. Each cell is the latest time (ns, from EN crossing 0.9 V) from which the reference held 90%, worst of the three temperatures. The before columns come from the extraction as landed.

| Edge (ns) | ff_cold | ff_cold_rc_high before | ff_cold_rc_high | ss_hot before | ss_hot | ss_cold_rc_low |
|---|---|---|---|---|---|---|
| 0.1 | 14.9 | 880.3 | 14.0 | 43.0 | 34.9 | 36.6 |
| 0.2 | 14.9 | 858.4 | 14.1 | 44.6 | 35.4 | 37.1 |
| 0.3 | 15.1 | 842.5 | 14.1 | 45.8 | 35.9 | 37.6 |
| 0.5 | 15.3 | 805.6 | 14.3 | 52.3 | 37.5 | 39.2 |
| 0.7 | 15.5 | 776.2 | 14.4 | 57.1 | 39.9 | 41.6 |
| 1 | 16.0 | 821.7 | 14.8 | 66.6 | 44.5 | 46.4 |
| 2 | 18.4 | 1145.7 | 15.8 | 99.5 | 65.1 | 67.1 |
| 3 | 21.3 | 842.6 | 17.1 | 117.9 | 81.2 | 83.2 |
| 10 | 27.5 | 776.8 | 24.2 | 152.2 | 110.9 | 112.9 |
| 30 | 33.7 | 814.9 | 32.5 | 156.7 | 114.6 | 116.6 |
| 100 | 49.8 | 1145.7 | 51.2 | 150.5 | 109.7 | 111.6 |

After the change the reference never fell below 100.6% of its final value from 150 to 700 ns in any of these 132 runs. Before, it fell to 56% at ff_cold_rc_high and to 76% at ss_hot with a 30 ns edge.

Note that READY, timed from EN crossing 0.9 V, exceeds 150 ns at ss_hot and ss_cold_rc_low for edges of 3 ns and slower (up to 182 ns at 30 ns). It did so before the change as well (up to 216 ns at ss_hot). The 150 ns budget is met with the testbench's 1 ns edge.

## Supply ramps

The scratch deck was run with VIN ramped from 0 V in 5 ns and in 100 us, EN tied to the ramp through 500 ohm, at tt (27 C), ss_cold (-40 C) and ff_cold (-40 C), on the new extracted cells. Every run ended at the current of the EN start (IT of 0.999, 0.875 and 1.145 uA). With the 5 ns ramp the reference held 90% from 16, 29 and 10 ns after the ramp, against 16, 28 and 614 ns on the extraction as landed, where ff_cold sagged to 54%. With the 100 us ramp the reference reached its final value while VIN was still rising.

## Attempts that did not hold

Each was run with the scratch deck on an edited copy of the extracted netlist, the last two on the new extraction with CDRIVE at 18 x 18 um and the others on the extraction as landed.

| Change | Result |
|---|---|
| CDRIVE 6 x 6 um | NCORE down to 0.20 V, 90% held from 618 ns, READY 177 ns at ff_cold, -40 C |
| MN9 at W=8, to end the kick earlier | 90% held from 715 ns at ff_cold, -40 C |
| 6 x 6 um capacitor from DRIVE to NCORE, so NCORE follows DRIVE down | no sag at ff_cold, -40 C, but with 11 x 11 um the capacitor held the follower off and NCORE sat at 0.25 V (held from 907 ns). Too sensitive to size |
| 3 to 5 um capacitor from NCORE to KICK, so the kick's end pulls NCORE down | worse, held from 791 to 1500 ns |
| nfet on KICK holding NB low during the kick, to cut the reference overshoot | READY 400 to 476 ns, because NB then charges from the bias current alone |
| MN11 at W=1, to soften the kick | no less overshoot, READY 129 ns at ss_cold_rc_low |
| nfet from VIN to DRIVE gated by KICK, to charge the larger CDRIVE outside the mirror | MID offset at 200 ns at tt only from -50 to -43 mV |

## Planted compensation fault

`tests/faults/bias_compensation_on_ncore.patch` has its context moved to the new CDRIVE line and still applies. On a copy with the patch applied and `make all` rerun, the bias testbench gave `loop_pm_deg` of 29.7 degrees at ss_hot, 28.8 at tt and 28.5 at ff_cold, with the faulty loop crossing over at 9.9 to 18.7 MHz, so `bias_stability` still catches it.

## Open points

- The reference overshoots more after the kick. The larger CDRIVE lengthens the kick and slows the core's approach from above, so MP3 puts more charge on NB and PB clips near ground while the ladder's NB sink follows. The difference between the string's source and sink then pulls MID below half of VOUT, which shifts every tap. In the scratch runs with a 1 ns edge, MID sat 16 mV low at 200 ns and 3.4 mV low at 1 us at ff_cold_rc_high, 27 C before the change, and 49 and 14 mV low after. At ss_hot, 125 C it went from 17 and 4.7 mV to 39 and 8.9 mV. In the regulator that moves the window up by twice these figures during the wake-up. In the sign-off run of this release `wakeup` timed the start-up at 12.4 to 32.8 ns at the four corners, and MID was not measured there.
- READY at ss_cold is 122.5 ns, against 95.2 ns before and a budget of 150 ns.
- During a 5 ns supply ramp with EN high, READY is high for about 20 ns before the core starts, and during a slow ramp it follows VIN while VIN is still under 1 V. The extraction as landed does the same. This was not changed.
