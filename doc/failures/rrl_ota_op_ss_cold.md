# ota.sp lost its operating point at ss_cold with the loop cell

With an early draft of the loop cell inside vouchop_amp, the DC sweep of ota.sp at ss_cold failed
(gmin and source stepping failed, singular matrix, "Transient op failed"), so the model bench
stopped there. The same deck converged at ss_cold without the cell, and with the cell at tt and
ff_hot. rrl is low in ota.sp, so the cell is held.

The cause was not isolated. One suspect is the sample pulse of the early drafts, a node that only
series pull-ups and pull-downs reach and that floats while phs is high, which a DC solution cannot
settle. The later draft, with its integrator behind cascodes and a fixed integrator level, converges at ss_cold, and
the model bench ran there with the cell in vouchop_amp.
