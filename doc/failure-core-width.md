# The drawn core is 66.4 um wide, not 43 um

The plan gave the sample-and-hold core a target width of 43 um, the pitch of two pixel columns in the published design. The drawn core is 66.4 um wide and 168.0 um tall, of which the p1 load takes the top 19.6 um. The capacitor array sets the width. Each 100 fF unit is 8.11 um square, and TopMetal1 needs 1.64 um of width and spacing and 0.6 um from another MIM, so the units sit 9.6 um apart across and 12.7 um apart down, where one TopMetal1 wire must pass between rows. Six units across, four of the array and two of the dummy ring, make 60.4 um, and the vdda and vss straps beside the array add 6 um.

This is not fixed. A narrower core would need the array folded to fewer columns, which makes it taller and breaks the common centroid of the 4 x 4 pattern, or smaller units, which raise the kT/C noise that already sets the tightest row, or dummies shared with the neighbouring column's core. No specification row bounds the width, so the core is left at its present size.
