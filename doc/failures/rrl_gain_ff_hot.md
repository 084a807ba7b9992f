# Loop gain error at ff_hot

With the draft loop cell in vouchop_amp and rrl high, chopped.sp gave 15.976 V/V at ff_hot, against
15.917 V/V for the amplifier without the cell and 15.914 V/V for the model with its loop. The model
bench's gain_error_pct was -0.386 %, within its 0.5 % limit but near it, and the loop's own budget
allows 0.2 % between rrl high and rrl low. At tt the transistors and the model agreed within
0.002 %.

The cause is not found. The model's loop sees identical spikes at the two chopping edges, and the
architecture names any difference between them as a correction that follows the signal. The same
run gave the cell's smallest Gm3 (-0.25 uA/V against -0.58 at tt), a time constant of 94 us and a
DC loop gain of 3. The fix belongs to the cell, and chopped.sp at ff_hot with rrl high and low shows
it.
