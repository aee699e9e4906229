# Switch length and the model bins

The switch units use L = 0.3 um in both banks, so that one finger of at least 0.42 um carries exactly an eighth of the eight-finger high unit.

## Cause

The first sizing runs loaded the binned library in `libs.tech/ngspice` with plain ngspice and no start-up file. Its pfet_01v8 bins stop at L = 0.25 um and 0.5 um, and without the kit's compatibility mode ngspice picks a bin by the total width. An eight-finger unit (W = 4.4 um, nf = 8) then got the 3 to 5 um bin evaluated at 0.55 um per finger. At ss the operating point stopped on a negative Drout, and at tt it returned currents that were wrong without any warning.

## Fix

Simulate the switches with the combined library in `libs.tech/combined`, which the sign-off command loads, and with `set ngbehavior=hsa` in `.spiceinit`, which bins by the width per finger. If you iterate in a private run folder, give that folder its own `.spiceinit` with this line. With both in place the high unit carries 7.93 to 8.11 times the low unit's current across the corners.
