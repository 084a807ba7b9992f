# ota.sp lost its operating point at ss_cold with the loop cell

With the draft loop cell inside vouchop_amp, the DC sweep of ota.sp at ss_cold failed (gmin and
source stepping failed, singular matrix, "Transient op failed"), so the model bench stopped there.
The same deck converges at ss_cold without the cell, and with the cell at tt and ff_hot.

The cause is not found. rrl is low in ota.sp, so the cell is held, and nodes of its own that only
switches or capacitors reach are the first suspects. Until the cell converges there, the ss_cold
parameters of the model come from vouchop_amp without the cell, with rrl.sp and unit.sp for the
loop.
