# Comparator tail units

The tails are mirrored from the bias diode, an nfet_01v8 of W = 1 and L = 1 that carries 1 uA. A tail drawn as one wide device does not follow that unit across corners. The table gives the current per micron of width, relative to the unit, with 1 uA in the diode and 0.3 V on the copy's drain.

| Copy | ss, -40 C | tt, 27 C | ff, -40 C | ss, 125 C |
|---|---|---|---|---|
| W = 20, nf = 4 (5 um fingers) | 1.49 | 1.02 | 1.08 | 1.01 |
| W = 1, nf = 1 | 0.93 | 0.94 | 0.93 | 0.95 |

A multi-finger device with 1 um fingers (W = 20, nf = 20, or W = 4, nf = 4) stops ngspice in the BSIM4 parameter check (negative Dsub in the selected bin), so it cannot be used either.

Every tail is therefore built from repeated W = 1, L = 1 instances with the unit's own geometry (M5_n, M6_n, M12_n and M13_n). The pair's tail node sits near 0.15 V, where each copy loses about 10%, so each 20 uA half uses 22 copies. The comparator bench then prints 38.3 to 39.5 uA (HI = 1), 19.5 to 20.2 uA (HI = 0) and 19.8 to 20.5 uA (droop) at tt, ff_cold and ss_hot.

The repeated instances double the CPU time of the comparator bench, from about 19 s to about 41 s, because that bench holds four comparators and little else.
