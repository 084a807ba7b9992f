# The hold released a period early, or never

The release sequencer was first two master-slave flip-flops clocked by phs and its complement
from one inverter. In the loop bench at tt the hold released on the first phs rise after cal fell,
one period early: while the inverter switched, the second flip-flop's master was still open and
took the first one's new output. After a change of the analog sizes, the same circuit did not
release at all, because the direct-current solution left a latch in the wrong state.

Fix: four set-reset latches in a chain, set in turn while phx, phs, phx and phs are high, each
only once the one before it is set, and all cleared while cal is high or rrl is low. phs and phx
never overlap, so no stage can follow the one before it within one phase, and the reset fixes
every latch's state in the operating point. The hold now releases on the second phs rise after
cal falls, 30 us after cal in the loop bench.
