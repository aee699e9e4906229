# Planted fault: bias compensation on the wrong net

The follower loop of the bias (MN1 driving DRIVE, the follower MN7 driving NCORE) is compensated by CDRIVE, a 17 by 17 um cap_mim_m3_1 on DRIVE, which sets the dominant pole (see the note on the bias follower loop). The planted fault `tests/faults/bias_compensation_on_ncore.patch` labels the capacitor's top plate NCORE instead of DRIVE. This is an easy slip in xschem, where the capacitor is joined by a net label and both nets sit on the follower MN7. The DC operating point does not change. DRIVE is left with only its device capacitance and NCORE carries CDRIVE, so the two poles move toward each other and the loop crosses over at 9.9 to 18.7 MHz instead of 0.9 to 1.6 MHz (bias testbench at tt, ss_hot and ff_cold, with the 17 by 17 um capacitor).

The fault is listed in `signoff/azul_rail.toml` with `build = "make netlist"`, because the loop-opened copy `build/xschem/azul_bias_loop.spice` is generated from the bias netlist and must be rebuilt from the patched schematic. It is aimed at `bias_stability`, the bias bench's `loop_pm_deg` of at least 45 degrees.

## Effect on the bias bench

The runs in this section were made while CDRIVE was 11 by 11 um. With 17 by 17 um, the fault gave `loop_pm_deg` of 29.7 degrees at ss_hot, 28.8 at tt and 28.5 at ff_cold, against 92.8 to 93.3 degrees clean at those corners (see the note on the bias reference sag after the start-up kick).

The bias bench was run with `signoff sim signoff/azul_rail.toml bias` on a copy of the committed tree and on the same copy with the patch applied and `make netlist` rerun. The figures are the worst over -40, 27 and 125 C. A dash means that the bench printed no value.

| Corner | `loop_pm_deg` clean | `loop_pm_deg` fault | `itr_spread_pct` clean | `itr_spread_pct` fault | `ready_ns` clean | `ready_ns` fault |
|---|---|---|---|---|---|---|
| tt | 93.1 | - | 2.8 | 23.0 | 72.8 | - |
| ss_hot | 93.7 | 33.1 | 3.5 | 3.3 | 114.9 | 91.8 |
| ss_cold | 92.5 | 32.7 | 3.4 | 3.5 | 80.9 | 70.4 |
| ff_cold | 93.9 | - | 2.3 | 36.6 | 68.6 | - |

At ss_hot and ss_cold the row misses by value. Where the temperatures were printed one by one at tt and ff_cold, the margin was 31.9 to 38.1 degrees. At tt and -40 C, and at ff_cold at -40 and 27 C, the faulty bias's own transient no longer ends at its design current (IT of 0.64 uA at tt and 2.42 uA at ff_cold, -40 C). The bench then withholds the margin, because the opened copy's operating point no longer matches the settled transient, and the row fails as not measured.

Once the bias has its `layout` key in `signoff/azul_rail.toml`, the bench's main bias is the extracted layout, which the patch does not touch, and only the loop-opened copy carries the fault. The fault is still caught there. At ss_hot the drawn bias gave 95.0 degrees clean and 32.6 degrees with the fault, with the same IT·R (7.11, 7.31 and 7.59 mV) and `ready_ns` (228) in both runs. Note that `loop_pm_deg` then comes from the schematic copy and not from the drawn bias.

Note that a `signoff run --only faults` is not a short check in this configuration. Without a clean spec result in the same run, the faults check runs the whole spec check once without the fault, and that includes every whole-regulator bench. In a whole `signoff run` the fault costs four bias runs, about 2.3 CPU-minutes each.
