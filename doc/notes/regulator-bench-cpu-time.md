# Whole-regulator benches run over 6 CPU-minutes

Every whole-regulator bench runs longer than the 6 CPU-minute budget. At tt, on the schematic with the 367-cell controller, `function` (3 µs) took 841 s of analysis time and `wakeup` (2.5 µs) 451 s; `load_step` (5.3 µs) and `light` (15 µs) each ran over 25 minutes. ngspice spends most of the time in the 3300 transistors of the synthesised controller, at about eight Newton iterations per accepted time point around each event, and every droop or window event costs a few seconds.

Measured on the controller alone, 200 ns with four events at tt:

| Options | CPU time |
|---|---|
| default solver, 0.1 ns print step (which also caps the time step) | 174 s |
| `tran 1n ... 0 10n`, KLU | 58 s |
| as above, plus `bypass=1` | 38 s |
| as above, method trap | 22 s |

The sign-off configuration passes `method=gear klu bypass=1`, and every whole-regulator bench lets the time step grow to 5 or 10 ns between events. Trap is not used: on the whole `function` bench at tt it took 687 s instead of 841 s, but it printed 1.671 V and 359 mV of ripple where gear printed 1.397 V and 35.9 mV.

What will be done about it: bring the controller within its 300-cell budget, which cuts the transistor count by about a fifth, and shorten the quiet phases of `light` and `load_step`, which now hold each level for microseconds. `load_step` did not finish within its 45-minute time-out at tt, so it gives no figure until it is shorter. Until then a whole `signoff run` takes about an hour on eight cores, against the 30 minutes that CI aims at.

## Later release: drawn comparators and the droop-climb controller

The drawn comparators, the hysteretic output stage and the 381-cell controller made every run slower again. In the sign-off run of that release `function` took 1557 to 1896 s at tt, ss_hot and ss_cold, with 8,094 accepted time points at tt and about nine Newton iterations each (0.21 s an accepted point), and `load_step`, `light` and `wakeup` gave no figure within 25 minutes at any corner. A 400 ns profile of `function` at tt (`rusage all`) showed 24,191 equations, 70 % of the analysis time in device evaluation and 32 % of the time points rejected.

Three changes of the simulator options were tried on that profile and then on the whole `function` bench at tt. None is used, because each changed the figures:

| Options added to gear, KLU, bypass | 400 ns profile | Whole `function` at tt |
|---|---|---|
| none | 176 s, 1,446 points, 9,033 iterations | 1.367 V, 4.1 mV ripple |
| `method=trap` | 36 s, 260 points | 1.752 V, 0.02 mV ripple, 1292 s |
| `chgtol=1e-13` | 126 s, 323 points, 6,022 iterations | 1.515 V, 456 mV ripple, 1528 s |
| `itl4=30`, `abstol=1e-10` or `trtol=10` | no fewer iterations | not run |

Cause of the false operating points: at ff_cold, and once at ss_cold, the operating point with the supply up failed dynamic gmin stepping and ended in a state that drew about 1 A from VIN, with READY high while EN was low. Every run at ff_cold started from that state, and those were the runs that timed out. Fix: `function`, `load_step`, `wakeup` and `sweep` ramp VIN from 0 V over 5 ns, so the operating point is the circuit at rest, and `light` skips the operating point (`uic`) with only VOUT set.

Every whole-regulator deck now stops at a fixed count of accepted time points (`stop after`) and prints only the figures whose windows it reached, so a run costs the same on every machine and its verdict does not depend on the machine's speed. The counts are 11,000 for `function`, 12,000 for `sweep`, 8,000 for `load_step` (the undershoot needs 2 µs), 4,000 for `light` (it needs more than 6,000 to reach the 7 µs of the idle current, so it gives no figure yet) and 5,000 for `wakeup` (the bias start-up needs 0.8 µs). The measurement cases `function_point_limit`, `load_step_point_limit` and `wakeup_point_limit` check the partial prints. The time-outs in `signoff/azul_rail.toml` stay only as a backstop.

The cost itself is still open. A 1.6 µs run of `function` at tt (`signoff sim`, comparators extracted, bias and ladder on the schematic) with the comparator outputs saved showed where the points go: about 45 accepted points per quiet 100 ns, about 1,000 per 100 ns while the output hunted between 1.31 and 1.55 V for 400 ns after the 2 mA step (six droop events and twenty event pulses), and 600 ns at 1.51 V after the unloaded wake-up with no event pulse at all. The output fell there at about 1 mV per 100 ns, which is the ladder's current alone, so no unit was on and no above tick could move the code. The hunting comes from the droop step and the slow above path of the control law, so it is the control law, not the simulator, that must change to bring the benches within budget.

## Sign-off run with point limits

The `.ci/run` of the release with point limits took 121 minutes of wall time and 648 CPU-minutes on eight cores. Its per-bench times are in the design review. Only `function` at ss_hot, ss_cold and ff_cold ran to the end, the last needing 9,973 points. `light` was then cut from 6,000 to 4,000 points and `function` from 12,000 to 11,000, which changes no verdict, and the benches were reordered so that the longest start first. That setting has not been run whole.

## Point limit of `function` raised

With the first above tick after a short climb waiting four cycles, `function` at tt reached 3 µs in 11,022 points as `rusage tranpoints` counts them (`signoff sim` at tt, drawn core extracted, sign-off options), at the edge of its 11,000-point limit. Its limit is now 14,000. The runs at the other corners then printed 11,389 to 14,312 points and all reached 3 µs, and sweep runs limited to 12,000 printed up to 14,979, so the count that `stop after` keeps is not the one that `rusage` prints, and a run stops later than its number suggests. Whether 11,000 would have cut the tt run short was not tried. That run took 1344 s of analysis on a machine that five other simulations shared, and 859 s for the same count when it ran with fewer.
