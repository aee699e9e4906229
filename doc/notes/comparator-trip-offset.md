# Comparator systematic offset across corners

The first cut had one gain stage. Its output X was clamped near the trip point of a CMOS inverter, so X rested at that trip point rather than at the mirror node DIODE. The drain voltages of M2 and M4 then differ from those of M1 and M3, and channel-length modulation turns the difference into an input offset. A CMOS inverter's trip point does not follow DIODE across process, supply and temperature, so the offset moved with the corner.

| Corner | `offset_mv` | `window_rise_ns` | `window_fall_ns` |
|---|---|---|---|
| tt, 1.8 V, 27 C | -0.43 | 5.5 | 5.9 |
| ff, 1.98 V, -40 C | -2.11 | 0.8 | 8.3 |
| ss, 1.62 V, 125 C | above +3, not printed | 16.4 | 0.0 |

At 0.45 mV/ns each millivolt of offset costs 2.2 ns in one direction, so the offset also set the worst delay.

An inverter whose pull-up copies M4 and whose pull-down is a sink of NB units does follow DIODE, and its offset stayed under 0.4 mV at tt. Its rising edge took 9 to 11 ns, though, because the constant sink slews Y slowly.

The fix is a second stage that compares X with DIODE directly: a small nfet_01v8_lvt pair (M8, M9) with a pfet_01v8_lvt mirror (M10, M11) and a 4 uA tail, plus 4 uA more while HI is high in the window comparator. The trip point is then X = DIODE at every corner, whatever the output levels. The clamps (M15, M16) still act from Y onto X, and the output inverter (M17, M18) is skewed so that its trip point lies between the two clamped levels of Y.

| Corner | `offset_mv` | `window_rise_ns` | `window_fall_ns` | `droop_ns` |
|---|---|---|---|---|
| tt, 1.8 V, 27 C | -0.03 | 8.0 | 5.3 | 8.7 |
| ff, 1.98 V, -40 C | +0.07 | 7.6 | 3.6 | 8.2 |
| ss, 1.62 V, 125 C | -0.16 | 8.7 | 7.0 | 10.2 |

The window comparator still misses 5 ns at ff_cold and the droop comparator misses 8 ns at ss_hot. The rising edge is the slower one. The nfet clamp (M15) cannot pull Y above VIN, so it holds X 100 to 150 mV below DIODE while the input is low, and the pair must charge X across that gap at the start of every rising edge.
