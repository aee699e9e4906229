# Controller: watchdog ticks from a stale comparator level

In the first whole-regulator run at tt the code rose by one or two units while `above` was high, and the output climbed to about 1.55 V. The watchdog took its below level from the second synchroniser flop, which holds the comparator level of up to two CLK cycles earlier. A below level that had already cleared could still raise a below tick after the output had crossed the window, and the tick stepped the code the wrong way.

Fix: a tick is requested only when both synchroniser flops agree, so the comparator must have held its level at two CLK edges and still held it at the later one. The same rule applies to above ticks. The Icarus step test and a behavioural plant around the RTL (2 mA, 500 pF, unit current fitted to the switch bench) both settle after the change; the whole-regulator figures after the change are in the README.
