# High-pass corner above 100 Hz

With a replica of W/L = 4/0.5 and one sink from the trim DAC's reference, the loop bench gave a
high-pass corner of 352 Hz at tt. The pseudo-resistors were a few GOhm, too low for 0.49 pF.

The first fix dropped the replica current with three narrow 10 um sinks in series and doubled the
replica's W/L. That gave 43 Hz at tt but 157 Hz at ff_hot and 11 Hz at ss_cold (loop bench in a
whole signoff run). A probe of the replica at the three corners showed two causes. The narrow
sinks did not match the trim units they copied, so the replica current rose 52 % from tt to
ff_hot. The replica was 0.5 um long against the 10 um pseudo-resistors, and at ff_hot it lost
about half of its tracking.

The replica sink is now eight trim units in series, which follow ib at every temperature. The
replica is 64/2 um, at 2100 times the pseudo-resistor's W/L. The loop bench gives 24.6 Hz at tt,
9.2 Hz at ss_cold and 66.2 Hz at ff_hot, and the op bench keeps the OTA inputs within 24 mV of vocm
at every corner.
