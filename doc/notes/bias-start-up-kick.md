# Bias start-up kick

## Kick node pulled negative by its own pull-up

The first start-up pull-up was one long pfet (W=0.42, L=40) with its gate on ENB. When EN rose, ENB fell and the large gate-to-drain capacitance of that device pulled KICK to -0.36 V, so the kick device never turned on and the core stayed off. The long device now has a static gate and a short pfet switched by ENB sits in series with it. A small cap_mim_m3_1 from EN to KICK lifts KICK on the enable edge.

## Kick ended before the core conducted

With the kick sensed on NB, the pfet copies that feed NB carried the kick current, so NB rose within a few nanoseconds and ended the kick while NCORE was still near 0 V. The core then sagged back and the bias relaxed between kicks every few hundred nanoseconds. The kick is now ended by an nfet on NCORE, twice the size of MN1, so it turns off only when the core itself conducts.

## Static start-up current

A long pfet from VIN with its gate on VSS drew close to 2 uA once the bias ran, about half the budget. Its gate is now on DRIVE, which sits at 0 V while the core is off and rises to NCORE plus one VGS (about 1.3 V) once it conducts, so the pull-up is nearly off in operation. Note that this start-up relies on DRIVE being reset low while EN is low.
