# Keeping pok out of the reset after ready lost the reset at power-up

For DR25 the logic was given a flag, set with ready, that kept pok out of the reset, with ready
read as the flag and pok. The reset test then failed at once: with en high and pok low at power-up
the flag is unknown, so the reset is unknown too, and trim, cal and ready stayed unknown (Icarus,
sh scripts/flow/logic_bench.sh). In silicon the flag powers up at random, and a part that wakes with
it set would skip its search and raise ready on a mid-scale or random code once pok rises.

A dip after ready and a power-up both show as pok low, and only the state of the flops tells
them apart, which is not to be trusted at power-up. The fix needs a power-on reset apart from pok
that clears the flag, for example the supply check's current check (lok), which stays high through
a dip to 1.0 V because the reference works down to about 0.9 V, and falls at a real power-down.
The change was taken out, and the logic still restarts the search when pok falls after ready.
