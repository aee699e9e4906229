# Limit cycle through the droop edge at 2 mA, tt

With the sense core drawn and the capture and commit flops mended, `function` at tt no longer settles at 2 mA. A `signoff sim` run of `function` at tt with its point limit raised to 20,000 ended at 12,257 accepted points and printed 1.417 V, 261 mV of ripple over the last microsecond, a 70 mV dip under LO after the last rise of `below`, and `below` asserted for 41.9 % of that microsecond. The same release settles at ss_hot (10.2 mV), ss_cold (0.02 mV) and ff_cold (39.1 mV) in the sign-off run.

## Trace

The run was repeated twice on the sources of the release before the 319-cell controller, with the same options as sign-off (`method=gear klu bypass=1`). The first run saved the 64 `unit_on` outputs, the comparator outputs and the event pulse, and printed the same figures as before to the last digit. The second saved the controller's state flops by their names in the synthesised netlist (code, the capture and commit pair, the step row, the burst count, the request flops and `rst_n`) up to 2.4 µs.

The hunting starts with flops that change state with no clock edge:

| Time (ns) | Code | Flops that changed | Event pulse | `rst_n` |
|---|---|---|---|---|
| 419.2 | 1 to 7 | code[1], code[2], `captured`, two capture flops | low throughout | high |
| 1139.9 | none | `captured`, `above_level` | low throughout | high |
| 1166.6 | 4 to 5 | `committed`, a capture flop, code[0] | low throughout | high |
| 1425.4 | 7 to 15 | code[3], `captured`, a capture flop | low throughout | high |
| 2355.4 | 6 to 0 | code[1], code[2], `captured`, two step-row flops | low throughout | high |

Each change happens at a single accepted time point that follows a long time step (1.9 to 5 ns) in a quiet stretch, with no comparator, CLK or pulse edge near it. The jump from 7 to 15 just before the droop at 1425 ns made the droop climb end at 17 units, about 7 more than 2 mA needs at tt. The output then stood near 1.58 V for 700 ns, and the above ticks and their doubling bursts took the code down to 5 by the time `above` fell, so the output ran through the window into the next droop. The drop from 6 to 0 at 2355 ns started a train of droops at low codes, each adding one unit, and the cycle repeated.

## Cause

A flop cannot change state without a clock or reset edge, so these are solutions of the circuit equations that the simulator reached at one time point, not behaviour of the circuit. The Icarus tests, the gate-level test with the cells' delays and the controller alone on transistors (`tests/controller/slow_edges.tcl`, which runs with a 0.5 ns maximum step and no bypass) have never shown such a change.

The second trace was run again with device bypass off (`method=gear klu`, everything else the same) up to its 8,300-point limit, which it reached at 2.66 µs against 2.41 µs with bypass:

| | Bypass on | Bypass off |
|---|---|---|
| Code changes with no pulse edge | 5 in 2.41 µs | none in 2.66 µs |
| Capture flop changes with no pulse edge | 5 | 1 (at 1417.2 ns, after a 5 ns step) |
| Droop edges after 2 µs | a train, one a unit from code 0 | none |
| Output from 2.3 to 2.66 µs | swings through the droop edge | 1.383 to 1.417 V |
| Analysis time for 8,300 points | 1,588 s | 2,910 s |

With bypass off the code climbs one unit per droop from 0 to 9 after the 2 mA step and then moves only on event pulses, and the output settles inside the window by 2 µs. Bypass, which reuses a device's last evaluation when its terminal voltages have hardly moved, is therefore the main cause. It is not the whole cause, because one flop still changed alone after a long step. A likely reason is that the time-step control weighs the error of each capacitor's charge against `chgtol` (1e-14 C by default), and a cell's internal node of a few femtofarads swings less charge than that across the whole supply, so a step that flips a latch is not rejected. The looser `chgtol=1e-13` tried earlier made the output swing more, which fits.

The trace also shows a fault of the control law that the flops only set off. Above ticks after a large overshoot remove units while the output is already on its way down, because the output lags the code by the charge on 500 pF, and the doubling bursts then leave the code far below the load when `above` falls. At tt below code 8 every droop adds one unit only, so a code that ends far low is refilled by a train of droops, each throwing the output to about 1.5 V.

## The 319-cell controller without bypass

`function` at tt was also run whole on the sources of this release (the 319-cell controller and the lengthened kick switch in the bias) with bypass off, saving the outputs, the comparators and the 64 `unit_on` outputs. It reached 3 µs within its 11,000-point limit (3,635 s of analysis) and printed 1.472 V and 220 mV of ripple, so it still hunts. At 1783.0 ns the array went from 8 to 14 units, with time steps of about 0.1 ns and no droop, while `above` was falling through its threshold. An above event took it to 13 units 14 ns later, and 13 units held the output near 1.53 V for the 400 ns of the four-cycle wait. The doubling ticks then took the code to 5 and the output into the next droop at 2.5 µs, the windup described above. The step from 8 to 14 is not a step of the control law. It has not been traced, because that run saved no flop of the controller, and the Icarus and gate-level tests do not show it.

## Controller alone with the regulator's time steps

The controller was then run alone as transistors at tt, outside CI, with the sign-off options and the regulator's maximum step. Its inputs were 15 ns ramps with below and above each held high for 1 us and every input low for about 1 us between events, its units were compared with the RTL in Icarus at each check time, and every flop and latch output was watched for a change with no edge on its clock, set or reset. The runs are 5.8 us long:

| Options (all with `method=gear klu`) | Maximum step | Flop changes with no edge | Accepted points | Analysis time |
|---|---|---|---|---|
| `bypass=1` (sign-off) | 5 ns | 2 | 8,720 | 487 s |
| `bypass=1` | 2 ns | 28 | 10,890 | 638 s |
| `bypass=1` | 1 ns | none | 12,478 | 650 s |
| `bypass=0` | 5 ns | 1 | 8,721 | 903 s |
| `bypass=0` | 1 ns | none | 12,489 | 1,032 s |
| `bypass=1 chgtol=1e-16` | 5 ns | 9 | 55,437 | 2,528 s |
| `bypass=1 reltol=1e-4` | 5 ns | 5 | 34,189 | 1,772 s |
| `bypass=1 reltol=1e-4` | 2 ns | 4 | 38,082 | 2,095 s |

The sign-off options reproduce the fault on the controller alone. Every change came 5 to 8 ns into one of the 15 ns input ramps, often several flops at the same point, and the first change of each group came right after a long step (1 to 2.7 ns). Neither bypass nor the charge and relative tolerances remove it, and the tighter tolerances cost three to five times the analysis time and made it more frequent. A maximum step of 1 ns removed it in both runs, at 1.3 times the analysis time of the sign-off options on this stimulus. The 2 ns run being the worst shows that the fault is not a smooth function of the step, so a clean run at 1 ns is evidence, not proof.

## The whole regulator with a 1 ns step

`function`, `load_step` and `wakeup` were then run whole at tt with `signoff sim` on the sources of this release, with a 1 ns maximum step, the sign-off options and the point limits raised to 20,000, outside CI:

| Bench | Accepted points | CPU time | Figures |
|---|---|---|---|
| `function` | 11,133 | 22 min 50 s | 1.420 V, 211.9 mV of ripple, 33.9 mV dip under LO, `below` asserted 20.4 % of the last microsecond |
| `load_step` | 15,459 | 30 min 18 s | 1.674 V before the step, 421 mV undershoot, 525.6 ns to settle, 18.7 % error, 1.763 V peak after the release |
| `wakeup` | 10,234 | 21 min 56 s | 2,122 ns to settle, 1.548 V peak, bias up in 17.25 ns |

The output still hunts at 2 mA with the flops held still, so the hunting is not only a fault of the simulator. A second `function` run with the 64 `unit_on` outputs and the three comparator outputs saved printed the same figures to the last digit. Its trace after the 2 mA step:

| Time (ns) | Units on | VOUT (V) | What happens |
|---|---|---|---|
| 1090 to 1265 | 16 during each droop, 2 to 5 between | 1.30 to 1.39 | A train of five droops. P stays at 16 units, refreshed by the last window event at I = 1, which lifts the output only to LO, so `below` never falls and no window event or tick comes between droops. Each droop adds one unit. |
| 1276 | 6 | 1.377 | A below edge adds one unit and refreshes P to 56 units. |
| 1308 to 1320 | 56, then 6 | 1.336 to 1.531 | The next droop throws the output to 1.53 V. |
| 1700 to 1712 | 64, then 10 | 1.342 to 1.553 | A droop at I = 8 climbs two units, to about the load. |
| 1737.7 | 9 | 1.527 | The release check removes one unit, because the overshoot of P still holds `above`. |
| 1851.6 | 8 | 1.440 | The first above tick after a climb of two, one CLK cycle on, removes another. |
| 1898.6 | 7 | 1.405 | One more unit comes off as `above` falls, with no request of the control law behind it (see below). |
| 2020 to 2032 | 64, then 10 | 1.340 to 1.552 | I = 8 falls back into the next droop, and the cycle repeats. |

The controller's RTL was then driven in Icarus with the comparator outputs of this trace, sampled at every accepted time point, with CLK as on the bench and `ready` at 141.7 ns. The RTL's unit count matches the transistor array's at every change up to 1898 ns, so every step above is a step of the control law except the one at 1898.6 ns, which the RTL does not make. That step is a fault of the controller's transistors or of their time steps on a falling `above` edge, and it has not been traced to a node yet.

The trace shows two faults of the control law. The overshoot of P after a droop holds `above` for one to two CLK cycles even when I carries the load, because it decays only through the switches' own output conductance, with a time constant of C·(VIN - VOUT)/I, about 100 ns at 2 mA at tt. The release check and the early above tick after a climb both count that overshoot against I, so a climb of two units at codes 8 to 15 is undone within two CLK cycles. A single lost unit then leaves I far enough under the load that the output falls from LO to the droop edge in 20 to 40 ns, ahead of any below tick.

The Icarus plant test does not reproduce the hunting with the RTL as it stands, over 216 cases (unit currents of 180 to 270 µA at 1.8 V, window paths of 8 to 14 ns, droop paths of 7 to 11 ns and delay cells of 0.30 to 0.50 ns). With one unit lost on every fall of `above`, a model of the step at 1898.6 ns, 132 of the 216 cases hunt or fire droop in steady state. Without the release check's step, 16 of them do, but then the release from 5 to 0.5 mA at ff_cold no longer settles within 2.5 µs in the plant test, because after a droop at I = 1 to 2 the doubling above ticks take the code to 0, so that change was not taken.

## Fix

The first above tick after a climb of one or two units now waits four CLK cycles, as after any window event, and only a climb of four or more keeps the tick one cycle on (the review of this change is in the design review). `function` at tt with the change, run by `signoff sim` with the sign-off options and its own point limit, reached 3 µs in 11,022 points and 859 s of analysis and printed 1.397 V, 35.1 mV of ripple and a 1.0 mV dip under LO. Its trace climbs through five droops to I = 10, the release check leaves 9, and the code then toggles between 9 and 10 on window events about every 400 ns with no droop. No unit came off on a fall of `above` in that run.

The step at 1898.6 ns was looked for in the controller alone, as transistors at tt with the sign-off options and a 1 ns maximum step, driven by the comparator outputs of the trace as piecewise-linear sources up to 1.95 µs. The controller committed the same codes as the regulator up to 1.86 µs, each within a few nanoseconds, and did not make the step at 1898.6 ns, so its cause lies in how the whole regulator's run reaches that point, and it is not traced.

## The change at every corner

`function` was then run at each corner with the change (`signoff sim`, one corner at a time, drawn core extracted, sign-off options, 14,000-point limit), on a machine that four to six other simulations shared:

| Corner | Mean | Ripple | Dip under LO | Before the change (sign-off run) | Points | Analysis time |
|---|---|---|---|---|---|---|
| tt | 1.397 V | 35.1 mV | 1.0 mV | 1.469 V, 221 mV | 11,022 | 1344 s |
| ff_cold | 1.403 V | 64.4 mV | 1.2 mV | 1.418 V, 76.4 mV | 14,284 | 2974 s |
| ss_hot | 1.392 V | 128.4 mV | 34.3 mV | 1.399 V, 23.1 mV | 11,389 | 1535 s |
| ss_cold | 1.398 V | 80.0 mV | 9.9 mV | 1.399 V, 34.2 mV | 14,312 | 1865 s |

The mean is now inside the 3 % band at every corner, but the ripple misses at ff_cold, ss_hot and ss_cold. At ss_hot the output reached 1.341 V in the last microsecond, under the droop edge, and `below` was asserted 36 % of that time. A 2 mA load needs about 19 units at ss_hot, where a droop climbs four and the change does not act, so the change can have moved the ss_hot run only through an earlier part of it, or through the flop changes with no clock edge. These runs saved no controller node, and the difference is not traced. At ff_cold the code moves between 5 and 7 (the note on the load sweep at ff_cold).

## Still open

The law as built still loses a whole droop cycle to any single unit lost by a fault like the one at 1898.6 ns: in the plant with one unit lost on every fall of `above` it hunts in 132 of 216 cases, the same count as before the change. The release check's step, which counts the droop step's overshoot against I, is the main reason, and it stays because the plant test's release from 5 to 0.5 mA at ff_cold needs it. The review found two cases in the low range at ff_cold where doubled above ticks one cycle apart outrun the output, which are listed misses of the plant test.


The 1 ns maximum step that removed the flop changes on the controller alone does not remove them in the whole regulator. A traced `wakeup` at tt with a 1 ns step (the note on the wake-up overshoot) saw `req_above` set twice with `above` steady high, each time about 0.7 ns before `above` began to fall, and with bypass off five flops took their input on an edge that should not clock them, each one time point before the clock had moved 5 mV from its rail. So in the whole regulator the changes come as a comparator output starts to move, not only after a long step, and their cause is still not traced.
