# Controller: event pulse ring started from an unknown state

The first Icarus run of the step test reported an unknown output on every check. The event pulse is a ring (`pending & ~pulse` through the delay line), and nothing reset it. The ring's unknown initial state fed back on itself, so the pulse, the captured requests and the code stayed unknown after reset.

Fix: the ring input is gated with the reset, `rst_n & pending & ~pulse`. In reset the line drains to 0 after one line delay, and the ring never runs while EN is low or the bias is not ready.
