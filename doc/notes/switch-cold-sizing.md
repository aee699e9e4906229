# High switch unit sized at the wrong corner

The high unit was first sized at ss_hot (ss, 1.62 V, 125 C) for 89 uA with 0.22 V across, which took 0.5 um per finger.

## Cause

At ss_cold (ss, 1.62 V, -40 C) the same unit carried only 80 uA. With 1.62 V on the gate the overdrive is small, and the threshold rise in the cold outweighs the mobility gain. 56 units then carried 4.5 mA, and the regulator would have needed 63 of its 64 units to hold 5 mA.

## Fix

The width per finger was raised to 0.6 um and sized at ss_cold instead. The unit now carries 89 uA at ss_cold and 106 uA at ss_hot. The cost is a stronger unit at ff_cold, 357 uA with 0.58 V across, which moves the 443 pF output by 0.80 mV/ns. That is still under half of the 1.8 mV/ns that the ripple budget allows.

| Corner | High unit, 0.22 V (uA) | High unit, 0.58 V (uA) |
|---|---|---|
| tt | 130 | 270 |
| ss_hot | 106 | 217 |
| ss_cold | 89 | 152 |
| ff_cold | 166 | 357 |
