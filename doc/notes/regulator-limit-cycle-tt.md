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

Not proven yet. A flop cannot change state without a clock or reset edge, so these are solutions of the circuit equations that the simulator reached at one time point, not behaviour of the circuit. The suspect is device bypass (`bypass=1`), which reuses a device's last evaluation when its terminal voltages have hardly moved, and so can hand Newton a stale picture of a latch during a long step. The Icarus tests, the gate-level test with the cells' delays and the controller alone on transistors (`tests/controller/slow_edges.tcl`, which runs with a 0.5 ns maximum step and no bypass) have never shown such a change.

The trace also shows a fault of the control law that the flops only set off. Above ticks after a large overshoot remove units while the output is already on its way down, because the output lags the code by the charge on 500 pF, and the doubling bursts then leave the code far below the load when `above` falls. At tt below code 8 every droop adds one unit only, so a code that ends far low is refilled by a train of droops, each throwing the output to about 1.5 V.

## Next steps

The same deck was started without bypass on the sources of this release and of the one before. Whether the spontaneous changes stop, and what that costs a time point, decides whether sign-off drops `bypass=1`. The burst windup goes to the review of the control law before any change is built. The rows `function_tt` and `ripple` stay in `signoff/pending` until then.
