# Comparator mirror headroom

A pfet_01v8 mirror load does not fit the supply at the slow corner. At ss, -40 C and 1.62 V a pfet_01v8 of W = 30 and L = 1 needs 1.26 V of gate-source voltage at 20 uA, so the mirror node sits near 0.36 V. With the inputs at 0.7 V the tail node is at about 0.2 V, which leaves the pair out of saturation and the first stage with almost no gain. A wider device at L = 0.5 only recovers 0.1 V.

The mirror (M3 and M4) is therefore pfet_01v8_lvt in both comparators. The same device needs 0.82 V at that corner, so the mirror node stays near 0.8 V. The second stage's load (M10 and M11) is pfet_01v8_lvt for the same reason.
