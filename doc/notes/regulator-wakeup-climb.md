# Wake-up overshoot and slow settling

At wake-up the controller leaves reset with the output at 0 V, so `droop` is already asserted and the array shows the droop step P (8 units) with I at 0. Each watchdog tick during that droop raises I by one unit and doubles P. Once the output crosses the droop edge, P drops back to I, and the droop releases, window events and the release check bring I to the load.

Before the latest controller change, `wakeup` at tt with a 1 ns maximum step printed 2,122 ns to settle and a 1.548 V peak (note on the limit cycle at tt), against the specification's 1.5 µs and 1.5 V.

## Traced run

`wakeup` was run at tt by `signoff sim` with a scratch copy of its deck. The sense core (comparators, bias and ladder) was extracted, the switches, drivers and output capacitor were on the schematic, and the controller was the kit's transistor netlists. The run used the sign-off options (`method=gear klu bypass=1`), a 1 ns maximum step, a 12,000-point limit and a 1.6 µs stop. It saved the output, the three comparator outputs, the 64 `unit_on` outputs and the controller's state and request flops by their net names in the synthesised netlist. It reached 1.6 µs in 6,846 accepted points and 1,210 s of analysis, and printed a 1.541 V peak, 1,422.5 ns to settle and a bias start-up of 17.3 ns. The settling time only counts up to 1.6 µs. The output ended at 1.387 V with I = 4, falling toward the lower edge.

The code I never went above 5 units. What reached 32 units was the droop step P, which the array shows while `droop` is asserted:

| Time (ns) | Event | I | P | Units on | VOUT (V) |
|---|---|---|---|---|---|
| 143.7 | Controller leaves reset, `droop` and `below` asserted | 0 | 8 | 8 | 0.000 |
| 260.8 | Below tick during droop | 0 to 1 | 16 | 16 | 0.445 |
| 360.9 | Below tick during droop | 1 to 2 | 32 | 32 | 1.244 |
| 369.7 | Output crosses 1.355 V | 2 | 32 | 32 | 1.355 |
| 382.4 | `above` rises | 2 | 32 | 32 | 1.493 |
| 387.7 | `droop` falls, 18.0 ns after the crossing | 2 | 32 | 2 | 1.536 |
| 388.4 | Peak | 2 | | 2 | 1.541 |
| 426.8 | Release check, `above` still asserted | 2 to 1 | 16 | 1 | 1.487 |
| 497.3 | Below edge | 1 to 2 | 24 | 2 | 1.378 |
| 527.7 | Droop climb, then release and check | 2 to 3, then 2 | 24 | 24, then 2 | peak 1.453 |
| 605.7 | Below edge | 2 to 3 | 32 | 3 | 1.377 |
| 659.5 | Droop climb, then release and check | 3 to 4, then 3 | 32 | 32, then 3 | peak 1.479 |
| 755.4 | Step with no request (see below) | 3 to 2 | 24 | 2 | 1.405 |
| 788.3 | Below edge | 2 to 3 | 32 | 3 | 1.372 |
| 843.3 | Droop climb, then release and check | 3 to 4, then 3 | 32 | 32, then 3 | peak 1.475 |
| 939.8 | Step with no request | 3 to 2 | 24 | 2 | 1.401 |
| 972.5 | Below edge | 2 to 3 | 32 | 3 | 1.368 |
| 1027.2 | Droop climb, then release and check | 3 to 4, then 3 | 32 | 32, then 3 | peak 1.473 |
| 1170.7 | Below edge | 3 to 4 | 40 | 4 | 1.375 |
| 1321.7 | Droop climb, then release and check | 4 to 5, then 4 | 40 | 40, then 4 | peak 1.499 |

With I = 4 the output fell 27 mV in 140 ns, so the load sits near 4.4 units at tt. The output rose at 3.8 mV/ns on 8 units near 0.2 V, 8.1 mV/ns on 16 units near 0.8 V and 11.4 mV/ns on 32 units near 1.4 V. With 500 pF and the 1 mA sink, one unit carries about 360 µA with 1.6 V across it, 1.8 times what it carries at 0.4 V. The four later droops released 9.9 to 10.8 ns after the output crossed 1.355 V at 11 to 14 mV/ns, against 18.0 ns for the first.

The controller's RTL was driven in Icarus by the comparator, CLK, EN and `ready` edges of this run. It made every step of the table up to 748 ns, each a few nanoseconds earlier because the test's delay cells are those of ff_cold, and it did not make the steps at 755.4 and 939.8 ns. In the transistor run the `req_above` flop set at 747.09 and 931.34 ns with `above` held high for 85 ns, and the pulse that followed served it as an above event. Both times the flop changed within a single 0.4 ns step after three 1 ns steps, about 0.7 ns before `above` began to fall. This is the same fault as the flops that change with no clock edge in the note on the limit cycle at tt, here at a 1 ns maximum step.

The run was repeated with device bypass off (`.options bypass=0` in the scratch deck, all else the same). It reached 1.6 µs in 5,861 points and 1,384 s, printed a 1.548 V peak and no settling time, and ended at 1.500 V. Up to 388 ns it matched the first run. P doubled at 261.2 and 361.0 ns, `droop` fell at 388.0 ns, and the output peaked at 1.542 V. After that, flops took their D input five times on an edge that should not clock them:

| Time (ns) | Flop | Its clock at that point |
|---|---|---|
| 471.6 | `req_above` (rising-edge) | `above` high for 89 ns, starting to fall |
| 505.1 | `req_release` (falling-edge) | `droop` rising |
| 597.4 | `req_release` | `droop` rising |
| 983.0 | `req_below` (rising-edge) | `below` high for 242 ns, starting to fall |
| 983.4 | code, 6 to 7 (falling-edge) | event pulse rising |

The RTL replayed with this run's edges first departs from it at 480.1 ns, where the transistors lowered I from 1 to 0. From 983 ns the code stood at 7 and 8, about three units over the load, and the output rose to 1.548 V at 1,452 ns while the first above tick waited its four CLK cycles. In both runs the comparator-clocked flops changed one time point (0.2 to 0.4 ns) before their clock had moved 5 mV from the rail. Bypass is therefore not the cause of these changes.

## Traced run at ff_cold

The same scratch deck was run at ff_cold with bypass on, stopped at 1 µs (4,388 points, 1,139 s). The bench printed no figures because its peak window ends at 1.6 µs, so these come from the saved waveforms. The output peaked at 1.554 V and last left the 3 % band 642 ns after EN. No flop changed on a wrong edge.

| Time (ns) | Event | I | P | VOUT (V) |
|---|---|---|---|---|
| 142.7 | Controller leaves reset | 0 | 8 | 0.000 |
| 257.8 | Below tick during droop | 0 to 1 | 16 | 0.748 |
| 304.8 | Output crosses 1.355 V | 1 | 16 | 1.355 |
| 317.8 | `above` rises | 1 | 16 | 1.493 |
| 324.6 | `droop` falls, 19.7 ns after the crossing | 1 | 16 | 1.551 |
| 347.4 | Release check | 1 to 0 | 8 | 1.515 |
| 426.8 | Droop climb, then release and check | 1 to 2, then 1 | 16 | peak 1.475 |
| 553.3 | Droop climb, then release and check | 2 to 3, then 2 | 24 | peak 1.518 |
| 749.0 | Below edge | 2 to 3 | 32 | 1.388 |

At ff_cold one doubling is enough to miss the peak, and the droop climb at I = 2, whose 24 units are about nine times the load, misses it on its own. `droop` was asserted with the output at 1.370 and 1.360 V, so its edge sits 5 to 15 mV above 1.355 V at this corner.

## Plant

The plant of the Icarus controller tests was run from 0 V into 1 mA, with `ready` 123 ns after EN as in the traced run and delay cells of 0.4, 0.245 and 0.5 ns at tt, ff_cold and ss_hot. It does not show the overshoot: at tt it settles in 589 ns and peaks at 1.468 V, with one doubling of P (689 ns and 1.479 V with the test's own 445 pF and 0.245 ns cells). Its unit current grows in proportion to the drop, 4.5 times at 0 V, so P = 8 brings the output near the droop edge after one tick. With the unit current saturating as in the traced run (1.8 times at a 1.6 V drop), 500 pF and the droop releasing 10 ns after the crossing (18 ns after a droop held over 100 ns), the plant repeats the transistor sequence: two doublings to 32 units, a 1.515 V peak, and one unit gained per droop cycle, settling in 937 ns.

| Corner | Plant | Settling (ns) | Peak (V) | Droops |
|---|---|---|---|---|
| tt | linear unit, 500 pF | 589 | 1.468 | 3 |
| tt | saturating unit, 500 pF | 937 | 1.515 | 4 |
| ff_cold | linear unit, 445 pF | 297 | 1.443 | 2 |
| ff_cold | saturating unit, 445 pF | 659 | 1.534 | 3 |
| ss_hot | linear unit, 445 pF | 658 | 1.458 | 5 |
| ss_hot | saturating unit, 445 pF | 851 | 1.475 | 5 |

The saturating unit and the droop release delay were fitted at tt only. At ff_cold and ss_hot the unit keeps the tt shape around each corner's own current, and the release delay is the tt value, so those rows are estimates. At ff_cold, with the start-up release set to the traced run's (19.8 ns, and 11 ns for the later releases), the saturating plant peaks at 1.550 V against 1.554 V on transistors.

## Cause

The watchdog doubled a droop step that was already large enough. At wake-up `droop` stays asserted for about 240 ns after reset, and the watchdog reads every CLK cycle of it as a step too small, although 8 units were already lifting the output at 3.8 mV/ns. Because the unit carries only 1.8 times its regulating current with the whole supply across it, the output was still under the droop edge at the second tick, which set P to 32 units just before the crossing. The droop comparator, held far past its edge since the bias started, then released 18 ns after the crossing, and 32 units over those 18 ns lifted the output from 1.355 to 1.541 V. The slow settling that follows is the droop cycle of the control law. Every droop climb turns on P = 8(I + 1) units, five to nine times the load, and the overshoot of that step still holds `above` at the release check, which takes back the unit that the droop added. I then gains one unit per cycle of about 180 ns, through the below edge, and each cycle peaks at 1.45 to 1.50 V. The two steps that no request made cost one more cycle each. At ff_cold one doubling and a 19.7 ns release lift the output to 1.554 V, and the climb at I = 2 alone reaches 1.518 V, so P = 8(I + 1) during the wake-up is too large there whatever the watchdog does.

## Proposed fix

Two changes to the control law, both limited to the wake-up:

1. During the droop that is asserted when the controller leaves reset, a watchdog tick doubles P only on every second tick, starting with the second. Every tick still raises I by one.
2. Until the first above event or above tick is served after reset, a window event sets P to one row (8 units) instead of 8(I + 1). The watchdog still doubles P during a droop that lasts a whole CLK cycle.

The first keeps P at 8 or 16 units when the output reaches the droop edge at tt and ff_cold. The second keeps every droop climb of the wake-up at about twice the load at tt and three times at ff_cold instead of five to nine times, so in the plant no release of the wake-up overshoots 1.4 V by more than 40 mV. The release check is left as it is.

Both were tried in a scratch copy of the RTL in the plant above:

| Corner | Plant | Settling (ns) | Peak (V) | Droops |
|---|---|---|---|---|
| tt | linear unit, 500 pF | 534 | 1.417 | 3 |
| tt | saturating unit, 500 pF | 655 | 1.436 | 4 |
| ff_cold | linear unit, 445 pF | 290 | 1.416 | 2 |
| ff_cold | saturating unit, 445 pF | 413 | 1.432 | 2 |
| ff_cold | saturating unit, releases of the traced run | 418 | 1.440 | 2 |
| ss_hot | linear unit, 445 pF | 688 | 1.412 | 7 |
| ss_hot | saturating unit, 445 pF | 989 | 1.413 | 3 |

The plant test (`tb_plant.sv`) with both changes passes every check that it passes as built and misses only listed cases (57 passed and 8 listed misses, against 54 passed and 11 listed misses as built). Its wake-up at the end of each corner, from 0 V into the last climb's load of 32.9 units, takes longer because P grows half as fast:

| Corner | EN on again, as built (ns) | With the change (ns) |
|---|---|---|
| tt | 655 | 1094 |
| ff_cold | 1092 | 1163 |
| ss_hot | 829 | 930 |

Other trials in the same plant were weaker. Holding P at 8 through the whole start-up droop broke the wake-up into 32.9 units at every corner (2 µs without settling). Capping it at 16 units did the same. Dropping the release check's step during the wake-up settled faster at tt but left the ff_cold climb at 24 units (1.520 V). Releasing the droop rows as soon as `above` is asserted only helped the start-up release, by the 5 to 7 ns that `above` leads `droop` there.

## What the change can break

- A wake-up into a load of more than 32 units reaches P = 64 at the sixth tick instead of the third, about 300 ns later.
- A load step that arrives during the wake-up, before the first above event, meets a droop step of 8 units that only the watchdog can double, one CLK cycle at a time. That case was not run.
- The wake-up state must clear when EN rises with the output already above the droop edge. In the trial the doubling rule ends at the first pulse served with `droop` low, and the 8-unit step at the first above event or above tick.
- The two rules add three flops and their gating to a controller that already misses its budget of 300 cells (319).
- The droop cycles after the wake-up keep P = 8(I + 1), so a loop that falls back into them at tt or ff_cold can still peak near or over 1.5 V.

## Not run

- The change as transistors. It has not been synthesised, and no `wakeup` run exists with it.
- `wakeup` at ss_hot on transistors, and at ff_cold beyond 1 µs.
- The cause of the flops that change on the wrong edge. Neither their internal nodes nor the comparators' inner nodes were saved.
- The cause of the droop comparator's 18 ns release after start-up. The ladder's DR tap and the comparator's first stage were not saved.
- `load_step`, `function` and `light` with the change.

## Status

The proposed change was reviewed in the Icarus plant before any build (the design review, "Review of a wake-up change"). It keeps the wake-up at tt under 1.45 V, but its wake-up state can stay set for good and leave P at 8 for a later load step, the longer start-up droop over-climbs I before a step, and at some CLK phases a doubling still lands just before the crossing at ff_cold. It is not built, and the wake-up rows stay open.
