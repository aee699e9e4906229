# Controller: commit path muxed by the pulse itself

The first version of the one-step-a-pulse controller committed `shown`, the code that the array sees. `shown` selects between the request in flight and the next pending request with `pulse` as the select, so at the falling edge that commits it, the value changed with the clock. Icarus committed the wrong value on every step, and in silicon this is a hold race.

Fix: the commit takes `code_next`, formed only from the captured serve flags, and `shown` only drives the decoder. The display can glitch by one unit for a clock-to-Q delay at the end of a pulse, which one switch gate does not follow.
