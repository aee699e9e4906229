# Whole-regulator runs killed for memory

Twelve ngspice runs at once (eight from `signoff run` and four from `signoff sim`) were stopped by the kernel's out-of-memory killer, exit code -9. Each whole-regulator run holds about 2.8 GB once the kit's models are expanded for the 3400 transistors of the controller and the 128 switch units, so eight of them fill the 24 GB of this machine.

Fix: `.ci/run` passes `-j` to `signoff run` with at most six simulations at once. Fewer controller cells, as the note on bench CPU time plans, will also lower the memory of each run.
