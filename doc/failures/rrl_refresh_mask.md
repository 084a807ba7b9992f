# The sense refresh hid one chopping edge from Gm3

Gm3's gates sit at vss between refreshes, so that a signal step can never hold Gm3 out of its
range. The first version refreshed them with the hold-capacitor sample pulse, for about 100 ns
after every phs rise. The loop then stopped with 0.5 mVpp of square wave left at the outputs.

While the ties are closed Gm3 sees nothing, so the spike at the phs edge was most likely masked
while the spike at the phx edge was not. CH4 turns such a difference into a steady current,
which the loop balances with a square wave of its own. No waveform of Gm3's input was saved to
show it.

Fix: the refresh now happens only in the dead time before each phs rise, when every chopper is
open and the outputs have not yet moved. Gm3 then sees both edges alike, and the level it
holds, the output at the end of the phx half, cancels in CH4.
