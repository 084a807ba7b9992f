# A headroom detector for pok tripped at 0.65 V

We tried to make pok wait for a supply that leaves the fold sources their headroom. A quarter-scale
copy of the fold source and PMOS cascode fed a replica of o1, and pok rose once the stack passed
80 % of its current. In a slow supply ramp (bias block alone, outside the project's benches) pok
rose at 0.65 V at tt, and at ss_cold it fell again only at 1.25 V.

At low supply the cascode bias vcp collapses to ground, which turns the replica cascode fully on,
so the stack passes its current long before the real amplifier has gain. A detector made of
threshold voltages instead spreads by about 0.2 V over the corners, which is wider than the window
between the amplifier's limit near 1.0 V and 1.14 V.

The change was taken out. pok still shows only that the bias current flows, and the supply check,
which needs a voltage reference, is listed in signoff/pending.
