# Release from 5 to 0.5 mA peaks above 1.5 V

The release from 5 to 0.5 mA peaks at 1.76 V at tt, 1.92 V at ff_cold and 1.60 V at ss_hot in the Icarus plant test, and at 1.763 V at tt in the one transistor run of `load_step` that reached 4 µs (1 ns maximum step, before the change of the first above tick; the note on the limit cycle at tt). The aim is to keep it under 1.5 V, the limit that wake-up must meet. No limit row holds it; it stands in the pending list as `release_peak`.

## Cause

Those peaks are the points where the switches that carried 5 mA carry only the 0.5 mA left. With the switches linear in their drop, that point is VIN less a tenth of the drop at 1.4 V: 1.760 V at tt, 1.922 V at ff_cold and 1.598 V at ss_hot. The output reaches it within about 100 ns (500 pF against the switches' conductance, a time constant of 22 to 58 ns), while the controller, as the architecture sets it out, takes one unit off at the above event and starts the doubling ticks only after four CLK cycles. The output sits there until the ticks have worked the code down, about 1 µs.

The law cannot act sooner with three comparators. An `above` edge looks the same after a release as when a load that sits just above a code lets the output creep over the upper edge, and a large step taken at that edge would throw the output to the droop edge in the common case. Only time tells the two apart, and the four-cycle wait is that time.

## How far an ideal law would get

A hand calculation bounds what any law could do with these comparators. The load falls from 5 to 0.5 mA over the bench's 10 ns edge, the switches are linear and carry 5 mA at 1.4 V, COUT is 500 pF, and at a chosen delay after the output crosses 1.442 V the switches are set to carry exactly 0.5 mA, as a law that knew the new load would do. The output then stops rising at once.

The delay is the window comparator's rise time with the output rising at about 9 mV/ns, plus the controller. The comparator figures come from the `comparator` bench at each corner (`signoff sim`, comparators drawn and extracted) on a copy of the bench whose window ramp was steepened from 0.45 to 4.5 mV/ns at the input, which is the output's rate divided by the ladder's two; the copy was run outside the project and is not kept. The controller is taken two ways: the window path that shows a step as soon as its request flop is set (2.5 ns, an estimate not measured here), or a whole event pulse, 25 delay cells from the start to the commit at the transistor figures of the note on the pulse line, plus 1.5 ns for the flops, decoder and driver (also an estimate).

| Corner | Window rise at 4.5 mV/ns | Output crosses 1.442 V | Peak, window path | Peak, event pulse | Switches' end point |
|---|---|---|---|---|---|
| tt | 5.66 ns | 10.1 ns | 1.501 V | 1.550 V | 1.760 V |
| ff_cold | 5.01 ns | 9.9 ns | 1.500 V | 1.536 V | 1.922 V |
| ss_hot | 6.58 ns | 10.4 ns | 1.495 V | 1.525 V | 1.598 V |

Even a law that knew the new load and acted through the fastest path reaches 1.50 V, and one that acts through an event pulse misses by 25 to 50 mV. The same calculation with 1 nF instead of 500 pF puts the event-pulse peak at 1.49 to 1.50 V. The aim of 1.5 V is therefore out of reach for this architecture, with its three comparators and a 10 MHz watchdog: by 25 to 50 mV for any law that acts at an event, even one that knew the load, and by 100 to 420 mV for the law as built. The design review's row D10 works the fourth comparator above the window that would tell a release from a creep, and finds it about 10 mV over the aim at tt. Neither a larger output capacitor nor that comparator has been built; both change the architecture.

## Status

Not mended. The peak is printed by `load_step` (`overshoot_mv` and `release_ns`) once that bench reaches 4 µs within its point limit, which it does not yet at any corner.
