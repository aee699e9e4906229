# Bias follower loop

NCORE is held at the VGS of MN1 by the follower MN7, which also carries the VGS/R2 current. MN1 and MN7 form a local loop with poles at DRIVE and at NCORE. With only device capacitance on DRIVE and a wide R2 on NCORE, the loop had its crossover above the NCORE pole and the transient stopped with "timestep too small" during start-up.

The fix has two parts. R2 is drawn narrow (W=0.35) and MN1 and MN2 short (L=0.5), so NCORE carries less capacitance. CDRIVE, a cap_mim_m3_1 on DRIVE, makes that node the dominant pole. It is now 17 x 17 um (0.59 pF), because the start-up also sets a lower bound on it (see the note on the bias reference sag after the start-up kick). If you change MN7, R2 or the core sizes, keep the capacitance on DRIVE at least about twice the NCORE load, and check the start-up at ff, 1.98 V with passives high.
