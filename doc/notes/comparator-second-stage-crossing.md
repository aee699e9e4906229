# Faster comparator second stage fails at fast, low supply and hot

The window comparator's delay was split by stage on the drawn cell at ff_cold, high range. The first stage charges X against about 77 fF (27 fF of devices, 18 fF of wiring and about 20 fF coupled in from Y), the second stage moves Y to the trip of M17, and Z then falls on its NB sink of 2 uA. On the falling edge each femtofarad on Z costs about 0.4 ns.

## Change tried

The second stage was given more current and the Z node a stronger sink, with the first stage, its clamps and its tails unchanged:

| Cell | Device | Before | Tried |
|---|---|---|---|
| window | M13, HI half of the second-stage tail | 4 units | 12 units |
| window | M14 | W = 1 | W = 2 |
| both | M8, M9 | W = 1 | W = 2 |
| window, droop | M10, M11 | W = 1 | W = 2, W = 3 |
| window | M18, Z sink | 2 units | 6 units |
| window | M20, hold | 1 unit | 2 units |
| window, droop | M17 | W = 1 | W = 2, W = 3 |
| droop | M12, second-stage tail | 4 units | 12 units |

On the locked corners it worked. The comparator bench, extracted against schematic, gave `window_fall_ns` 9.74/7.56 at ff_cold (12.6/8.59 before), `droop_ns` 7.85/5.91 at ss_hot (9.81/6.91 before, so within the 8 ns budget), and `window_rise_ns` 10.6/7.90 at ff_cold (11.0/7.99 before). The low range rose 0.1 to 1.0 ns later. `signoff run signoff/azul_sense.toml` ended SIGNOFF PASS, with the smallest of 30 gaps 15.5 to 20.5 mV and a sigma of 5.85 to 6.29 mV. It added 8 uA to each window comparator in the high range and 8 uA to the droop comparator at all times.

## Failure

At the crossing of ff, 1.62 V and 125 C (`ff_hot_low_vdd` in `bench/crossings.toml`), the low-range comparator on the comparator bench's slow triangle (0.005 mV/ns) gave six runts and no clean edge, on the schematic as well as extracted. The cell in this release gives two clean edges there. At the same crossing the sense bench's nominal LO-to-droop spacing fell from 32.3 to 22.7 mV, and one of five samples kept only 11.6 mV against the 14 mV that the dip under LO needs.

## Cause

Not traced. The likely cause is the Z node in the low range. Its sink was tripled while the low range's second stage still runs on its 4-unit tail, so at 1.62 V and 125 C the wider M17 sits near its trip with Y's swing too small to pull Z clear of the sink, and the hold no longer gives a clean hysteresis.

## Decision

The change is not in this release, because a comparator that chatters on a slow edge at a supply and temperature inside the specification's ranges would commit false events in the controller. The comparators stay as drawn before. The next attempt must keep the Z sink in proportion to the second stage's current in each range and be checked with `make crossings` before the locked corners.
