# Offset bench phases with slow edges

The short offset bench starts at full supply from an operating point and takes its phases from sources with the clock generator's delays at tt, as the block deck of the linearity bench does. Its first cut used that deck's 0.1 ns edges. At tt without mismatch it read an offset of 0.337 mV, where the gain bench with the clock generator reads 0.305 mV, and a gain of 3.9655 against 3.9662 to 3.9669.

The clock generator's drivers give edges of 30 to 36 ps from 10 to 90%, read from the gain bench at tt. A switch whose gate falls more slowly lets more of its channel charge flow back to the driven side, so the charge left on the islands differs, and so does the stored offset. With 35 ps edges and the same edge middles, the bench reads 0.319 mV and a gain of 3.9657. The edge length is a parameter of the phase sources, 35 ps in the offset bench and 0.1 ns in the block deck, whose figures it leaves as they were.

Over the 30 mismatch samples of the sh_offset row at tt, the offset's mean minus and plus 3 sigma went from 0.232 to 0.376 mV on the gain bench to 0.239 to 0.383 mV on the offset bench, with the same sigma of 0.024 mV. The remaining 0.014 mV at tt without mismatch is left, against the specification's 3 mV.
