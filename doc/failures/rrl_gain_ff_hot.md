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

With the final cell and the quieter chopping edges, the chip bench at ff_hot gives 15.986 V/V with
rrl high and 15.988 V/V with rrl low, so the settled gain is the same within 0.02 %. The short
windows of chopped.sp, 25 to 65 us after the loop's release, still gave 15.875 V/V with rrl high
against 15.989 with rrl low, because the loop is still settling there and at ff_hot its release
leaves the largest transient (the chip bench's plus window holds 13 mVpp of ripple at ff_hot
against 5 mVpp at tt). The model's loop does not carry that transient.

Fix kept: chopped.sp and the model's short run hold the loop with rrl low, so model_agreement
compares the amplifier's chopped gain as before (-0.012 % at ff_hot and 0.003 % at tt in
`signoff sim` runs of the model bench), and the loop's effect on the settled gain is held by the
row gain_rrl_low against closed_loop_gain. The release transient at ff_hot stays open in
`signoff/pending`.

With the model's loop rebuilt on the final cell (ties at both edges, the hold sampled in the dead
time before each phs rise, the three-latch release), chopped.sp and the model's short run have rrl
high again. gain_error_pct is -0.076 % at tt, -0.100 % at ss_cold and 0.274 % at ff_hot in
`signoff sim` runs of the model bench (core extracted), so model_agreement holds with the loop
running and the open item on it is closed.
