# Loop gain error at ff_hot

With the draft loop cell in vouchop_amp and rrl high, chopped.sp gave 15.807 V/V at ff_hot, against
15.917 V/V for the amplifier without the cell and 15.914 V/V for the model with its loop, so the
model bench's gain_error_pct was +0.68 % and model_agreement failed there (limit 0.5 %). The loop's
own budget allows 0.2 % between rrl high and rrl low. At tt and ss_cold the transistors and the
model agreed within 0.03 %. An earlier draft, with the sense ties closed after each phs rise, gave
+0.38 % the other way at ff_hot.

The cause is not isolated. The model's loop sees the same spike at both chopping edges, while the
architecture names any difference between them as a correction that follows the signal. The sense
ties take their level in the dead time before each phs rise, when the outputs are already moving
with the edge, and ff_hot also has the cell's smallest Gm3 (-0.29 uA/V against -0.68 at tt). The
fix belongs to the cell, and chopped.sp at ff_hot with rrl high and low shows it.
