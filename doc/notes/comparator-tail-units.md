# Comparator tail units

The tails are mirrored from the bias diode, an nfet_01v8 of W = 1 and L = 1 that carries 1 uA. Two layouts of a 20 uA tail were tried at tt.

| Tail device | Result |
|---|---|
| W = 20, nf = 20, L = 1 | ngspice stops in the BSIM4 parameter check (negative Dsub, u0 and Pclm in the selected bin) |
| W = 20, nf = 4, L = 1 | 19.0 uA |
| W = 21, nf = 4, L = 1 | 20.2 uA |

The 5 um fingers carry about 5% less current per micron than the 1 um unit, so the tail devices (M5 and M6) are drawn at W = 21 with four fingers.
