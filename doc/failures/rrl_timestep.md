# Slow ramps in the loop cell stopped ngspice at chopping edges

With the loop cell in the amplifier, the op bench stopped at 60 us with "Timestep too small ...
trouble with node vocm", and the loop bench stopped the same way at 220 us at tt in one version
and at 400 and 420 us at ss_cold in two others. Each stop fell on a chopping edge.

The cell then made its sample pulse and its refresh window from single slow stages, a 20 um
pull-down into 150 fF and a 10 um pull-up into 54 fF, whose outputs crossed the next inverter's
threshold over some 100 ns, right across the chopping edges. The timestep control could not
settle both those slow crossings and the fast edges of the choppers at once.

Fix: the sample delay is a chain of eight starved inverters with 4 um devices, each of a few ns,
and the refresh window comes from a set-reset latch set by phx and cleared by phs, with no delay
at all. After the change the op bench ran through at tt (147.7 uA, 601.4 mV).

The loop bench still stopped at ff_hot, 0.9 ns into the clock edge at 40 us, in its first run,
with itl4=100 as well. With a 10 ns print step instead of 20 ns it ran through; with a 50 ns
maximum step it stopped at 490 us. The loop benches now use itl4=100 and the 10 ns step. The
stop depends on the path of time steps rather than on one event in the cell, so the other
benches that hold the amplifier may meet it at corners that were not run here.

With the quieter chopping edges in the amplifier as well, the loop bench stopped again at node
vocm, at 310 us at tt and at 320 us at ss_cold, and 2 pF on the vocm pin moved the stop at tt to
30 us. chip_range, lengthened to 662 us for the step row, stopped at 620 us at ss_cold, at 540 us
with a 50 ns maximum step, and in its operating point with 1 nF on the pin. Both benches ran
through once vocm came straight from its source instead of through 100 Ohm, as on the loop
bench; the chip bench and the other chip benches keep the 100 Ohm and ran through at the corners
tried. We did not find what makes node vocm the one that fails.
