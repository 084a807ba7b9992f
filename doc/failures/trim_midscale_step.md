# One seed ended more than a step above zero after trim

In a whole signoff run with 4 um2 trim units, seed 3 of the trim bench started at -0.075 mV at
code 100000 and ended at +0.378 mV at code 011111, more than the 0.23 mV step at tt.

The mid-scale step is 32 units against 31, so its error is the sum of 63 unit mismatches. With
0.5/8 um units that sum has a sigma of about 0.45 LSB, enough to give a residual well above one
step.

The units are now 1/16 um, at the same W/L and four times the area, which halves that sigma. The
replica sink of the pseudo-resistors uses the same unit. Seed 3 now ends at -0.025 mV, and the
worst of the 10 seeds is 0.429 mV against the 0.5 mV limit.
