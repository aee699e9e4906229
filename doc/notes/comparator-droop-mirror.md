# Droop comparator mirror area

With the mirror drawn at the pair's area (W = 60, L = 2, 120 um² each side), the droop comparator took 10.2 ns at tt and 12.4 ns at ss_hot at 5 mV/ns. The four mirror gates put about 2 pF on DIODE, and the half of the signal that passes through the mirror arrives one DIODE time constant late, which is several nanoseconds at a 10 uA branch current.

The mirror is now W = 30, L = 2 (60 um² each side). The delay fell to 8.6 ns at tt and 10.1 ns at ss_hot with the same tails. The longer L keeps the mirror in stronger inversion than the pair, which lowers its share of the input offset, but the offset sigma of this sizing has not been simulated. Run the sense bench's mismatch samples to check it against the 0.9 mV that the droop spacing needs, and return to the larger mirror if it falls short.
