# Load sweep across one unit at ff_cold

`make sweep` holds the high range at ten loads across one switch unit and prints the ripple, the lowest and highest code and the droop edges over the last microsecond. It ran at ff_cold on this release (drawn core extracted, sign-off options, controller as the kit's transistors), four loads at a time on a machine that two or three other simulations shared. The ss_hot half was stopped before it started, to leave the machine to the sign-off run, and has not been run.

| Load | Ripple | Codes | Droops | Accepted points | Analysis time |
|---|---|---|---|---|---|
| 2.000 mA | 64.4 mV | 5 to 7 | 0 | 14,284 | 2793 s |
| 2.036 mA | 60.7 mV | 5 to 7 | 0 | 13,398 | 2575 s |
| 2.071 mA | 50.6 mV | 5 to 7 | 0 | 12,702 | 2510 s |
| 2.107 mA | 6.3 mV | 6 | 0 | 9,573 | 1820 s |
| 2.143 mA | 3.6 mV | 6 | 0 | 9,501 | 1897 s |
| 2.179 mA | 46.3 mV | 5 to 7 | 0 | 12,731 | 2699 s |
| 2.214 mA | 50.5 mV | 5 to 7 | 0 | 13,783 | 2917 s |
| 2.250 mA | 99.0 mV | 5 to 9 | 0 | 13,616 | 2938 s |
| 2.286 mA | 38.9 mV | 5 to 7 | 0 | 14,979 | 3053 s |
| 2.321 mA | 39.7 mV | 5 to 7 | 0 | 14,943 | 2725 s |

The high unit carries about 357 µA at ff_cold, so code 6 carries about 2.14 mA. Only at the two loads just under that does the code hold. Everywhere else it moves between 5 and 7 with no droop, and the ripple misses the specification's 50 mV at five of the ten loads. A code that visits 7 at a load of 5.6 units is two units over the load, so the window steps overshoot: a code just over the load returns the output to the window slowly, and a below tick one CLK cycle after the below event then adds a second unit before the first has acted. That reading comes from the codes visited, not from a trace, since the sweep saves no controller node.

The 2.000 mA run printed the same figures to the last digit as `function` at ff_cold, which is the same circuit and stimulus.

The point counts run past the decks' `stop after 12000`, and every run still reached 3 µs. ngspice's count for `stop after` is not the one that `rusage tranpoints` prints, so the limit cuts a run later than its number suggests.

Fix: none yet. A below tick that waits longer after a below event, as the first above tick does after an above event, would be a change of the control law and must be reviewed first.
