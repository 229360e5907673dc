# Sample-and-hold figures counted the bias cell's start

Once the board ramps its supplies from zero, sh_gain at tt gave gains from -2.3 to 8.2 V/V in its first cycles and an offset of 22 mV. The bias cell takes about 300 ns after the ramp to bring vcn to its level, and run rises at about 85 ns, before the OTA has its current. The S/H output sits near 0.77 V in p1 until about 350 ns and then works. From 400 ns on, the same run at tt gives 3.956 to 3.961 V/V and 0.18 mV. sh_gain and sh_offset now count samples from 400 ns. The staircase had counted conversions from 235 ns, and its first one read 12 where 0 was right, which gave a reversal and a code error of 12. Both staircases now begin 300 ns later. The start itself is judged by the wake row, which still misses.
