# The kit's default gmin moved the OTA inputs

With ngspice's default gmin of 1e-12 S, the .op at ss_cold would not converge, or landed on the
wrong state. The OTA inputs are held only through pseudo-resistors of about 10 to 20 GOhm, and
1e-12 S to ground at 0.6 V injects 0.6 pA, as much as the input pair's gate current.

The configuration sets gmin=1e-15 for every simulation. At ss_cold the OTA inputs then sit 21 mV
below vocm, and the loop bench converges.
