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
