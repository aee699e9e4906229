# Comparator systematic offset across corners

The first stage's output X is clamped near the trip point of the first inverter (M8 and M9), so X rests at that trip point rather than at the mirror node DIODE. The difference in drain voltage between M3 and M4, and between M1 and M2, appears as a systematic input offset through channel-length modulation. The trip point of a CMOS inverter does not follow DIODE across process and supply, so the offset moves with the corner.

| Corner | `offset_mv` | `window_rise_ns` | `window_fall_ns` |
|---|---|---|---|
| tt, 1.8 V, 27 C | -0.39 | 5.6 | 5.7 |
| ff, 1.98 V, -40 C | -2.07 | 0.8 | 8.2 |
| ss, 1.62 V, 125 C | beyond +3 (not printed) | 16.2 | 0.0 |

At ss_hot the offset is larger than the 3 mV span of the slow ramp, so the bench prints no figure. The delays at ff_cold and ss_hot are dominated by the offset, since 1 mV of offset costs 2.2 ns at 0.45 mV/ns.

A tracking inverter was also simulated at tt. Its pull-up is a copy of M4 at the same L, and its pull-down is a sink of NB units that carries the same current at X = DIODE, with half of it switched by HI. The offset fell to under 0.4 mV, but the rising edge took 9 to 11 ns. The constant 2.5 uA sink slews Y slowly, and the nfet clamp (M10) can only hold X about 130 mV below the trip point, because Y cannot rise above VIN. This is not solved yet. Candidates are a larger sink with a smaller load on Y, or a second clamp reference that follows DIODE.
