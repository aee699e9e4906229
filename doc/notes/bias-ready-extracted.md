# Bias READY after extraction

On the EN edge, CKICK lifts KICK and MN11 pulls PCORE down until the core conducts. MN9 then ends the kick, PB settles behind NB, and SENSE rises once MP5 carries more than the half NB unit in MN5A and MN5B. READY follows SENSE through two inverters. The architecture gives READY 150 ns from EN at every corner.

## Cause

On the drawn bias at ss_hot and 27 C, KICK stood at 0.64 V 2 ns after the EN edge, while the schematic holds it at 0.92 V. MN11 then took 26 ns to pull PCORE below 0.8 V, against 2 ns on the schematic, and IT started about 30 ns late. The charge went through MN16, the switch that holds KICK low while EN is low. ENB carries 25 fF of wiring on the drawn cell, so MN12 (W=0.42) pulls it through half the supply 0.37 ns later than on the schematic. During that time MN16 was still on with KICK rising under it, and it drained much of the charge that CKICK had put on KICK.

The wiring on KICK itself was not the cause. The trials below edited the extracted netlist of the previous drawing, apart from the schematic row, and ran the bias testbench's transient at ss_hot and 27 C only, so their READY figures are for that temperature.

| Change to the extracted netlist | KICK 2 ns after the edge (V) | READY (ns) |
|---|---|---|
| none | 0.64 | 175.9 |
| none, with the schematic bias and ladder in place of the extraction | 0.92 | 107.3 |
| all 18 fF of wiring on KICK removed | 0.68 | 175.6 |
| all 25 fF of wiring on ENB removed | 0.81 | 138.8 |
| CKICK 8 x 8 um in place of 6 x 6 um | 0.92 | 122.1 |
| MN16 at L=1 in place of L=0.15 | 0.93 | 121.6 |

Without the KICK wiring the core started 10 ns earlier, but READY did not move. The rest of the delay is PB slewing from VIN down to its operating point, and that slew is driven by IT, which overshoots after the kick. A weaker start gives a smaller overshoot and a slower PB, and the two cancel. A larger CKICK also meets the budget, but it makes the kick stronger at every corner, while the longer MN16 only removes the loss.

## Fix

MN16 is now W=0.42 L=1 in the schematic and the drawing. The longer channel passes far less current in the same window, and KICK holds 0.93 V at ss_hot, as on the schematic. MN16 still holds KICK low while EN is low, because MP13 then keeps MP19 off and MP15 opens the path through MP9. The bias cell keeps its outline (95.7 x 105.7 um). ENB gains 1.4 fF of wiring and the gate of the longer MN16.

## Results

Every figure below is the worst of -40, 27 and 125 C from the bias testbench on the extracted bias and ladder. You can repeat them with `signoff sim signoff/azul_rail.toml bias --corner CORNER --out build/work/bias_ready/NAME`, run from a copy of commit 7eda59d for the figures before and from the work tree for the figures after. IT start is `bias_up_ns`, the time from EN to 90% of the final IT.

| Corner | READY before (ns) | READY after (ns) | IT start before (ns) | IT start after (ns) | `loop_pm_deg` after | `itr_spread_pct` after |
|---|---|---|---|---|---|---|
| tt | 102.7 | 79.0 | 36.3 | 14.5 | 94.5 | 2.91 |
| ss_hot | 174.3 | 122.4 | 74.5 | 30.9 | 95.0 | 3.50 |
| ss_cold | 121.4 | 93.9 | 51.6 | 25.3 | 94.1 | 3.52 |
| ff_cold | 90.3 | 69.6 | 21.5 | 9.7 | 95.2 | 2.30 |

The phase margin and the IT·R spread did not change, since neither depends on MN16. IT settles inside its design range at every corner and temperature, so the kick neither locks on nor leaves the core in its sagged state.

The window gap over 30 mismatch samples comes from `signoff sim signoff/azul_rail.toml sense --corner CORNER -j 2`. The figures before are the ones recorded in the note on the bias and ladder layout with the same command, and they were not run again. The device list of the new extraction sets new mismatch draws, so the samples do not correspond to the earlier ones. The smallest gap is sample 16 at every corner, as before.

| Corner | `gap_mv` minimum before | `gap_mv` minimum after | `gap_mv` sigma before | `gap_mv` sigma after |
|---|---|---|---|---|
| tt | 15.1 | 17.0 | 6.11 | 5.82 |
| ss_hot | 16.9 | 18.3 | 6.07 | 5.84 |
| ss_cold | 11.5 | 14.4 | 6.48 | 6.08 |
| ff_cold | 13.4 | 15.7 | 6.17 | 5.82 |

## Other checks

- `signoff run signoff/azul_sense.toml` ends SIGNOFF PASS on the new drawing, with DRC, LVS, extraction and `sense_window` met and the planted well-tap fault still caught by LVS.
- The bias testbench at tt with a 1.98 V supply (`--at vdd=1.98`) settles at every temperature, with READY in 67.7 ns and `loop_pm_deg` at 94.3. This is where a stronger kick once brought back the collapse described in the note on the kick collapse.
- With `tests/faults/bias_compensation_on_ncore.patch` applied, `signoff run signoff/azul_rail.toml --only faults` gave `loop_pm_deg` of 31.0 to 32.6 degrees at the four corners, so `bias_stability` still catches it. That run was stopped before its clean comparison finished, because the comparison simulates every row of the regulator, `function` included.
- `make test` passes.
- The `wakeup` testbench, which holds the `bias_startup` row, was not run. Its limit is 500 ns, and the bias testbench's `bias_up_ns` fell at every corner.
