# The hold released a period early, or never

The hold must release on a phs edge at least one chopping period after cal falls. The release
sequencer was first two master-slave flip-flops clocked by phs and its complement from one
inverter. In the loop bench at tt the hold released on the first phs rise after cal fell, one
period early: while the inverter switched, the second flip-flop's master was still open and took
the first one's new output. After a change of the analog sizes the same circuit did not release
at all, because the direct-current solution left a latch in the wrong state.

The next version was four set-reset latches in a chain, set in turn by phx, phs, phx and phs,
each only once the one before it is set, and all cleared while cal is high or rrl is low. phs and
phx never overlap, and the reset fixes every latch in the operating point. It released on time in
the +0.3 mV run but one period early, 10 us after cal fell, in the -0.3 mV run, first at ss_cold
and then at tt with the first stage set by the phs complement. The likely cause, not shown in a saved waveform, is a
glitch on the phase that sets the first stage while phs was still high after cal fell, which
sets two stages at once.

Fix: the first stage is set only once phs has been low for the length of the sample delay, about
40 ns, so a short glitch cannot set it. The loop bench reads the release from the cell's run node
and fails unless it falls on a clk_chop rise at least one period after cal. After the fix the
hold released at 40 us, 30 us after cal, in both runs at tt and at ss_cold.
