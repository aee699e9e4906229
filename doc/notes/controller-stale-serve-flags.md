# Controller: stale serve flags at the next pulse

The serve flags that a pulse captures stay set until the next pulse captures again. Every clear was formed as `pulse & serve_x`, so at the rising edge of the next pulse, for one clock-to-Q delay, the flags of the previous pulse were still combined with the new pulse. That cleared a new request of the same kind before it was captured, and cleared the watchdog's quiet count after every tick, so consecutive above ticks came 500 ns apart instead of one CLK cycle. A behavioural plant around the RTL showed the tick spacing; in transistors a lost request is a lost unit step.

Fix: the delay line also gives its third tap, and the flags are used only while `serving = pulse & ~tap3`, which starts three cell delays (at least 1 ns) after the rising edge and ends with the pulse. The clears, the quiet count, the above mask and the step shown to the array all use `serving`.
