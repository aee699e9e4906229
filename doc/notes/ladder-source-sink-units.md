# Ladder source and sink units

The string current must track the NB unit (nfet_01v8 W=1 L=1) over temperature, because the comparator tails and the IT·R flatness of the bias are defined on that unit. A first cut built the ladder sink and the PB branch from long devices (W=4 L=4, and later four-high stacks of W=4 L=1) for better matching. Their current moved against the L=1 unit by +23% at -40 C and -15% at 125 C, because the threshold voltage and its temperature coefficient depend on channel length. IT·R in the string then spread by about ±13%.

The sink is now exactly one NB unit and the source exactly one PB unit (pfet_01v8 W=2 L=1), the same devices that form PB in the bias. The spread fell to about ±5% at tt. The price is random mismatch, since a W=1 L=1 pair has a current sigma of several percent. That mismatch moves all taps together and does not change the window gap.
