# High-pass corner above 100 Hz

With a replica of W/L = 4/0.5 and one sink from the trim DAC's reference, the loop bench gave a
high-pass corner of 352 Hz at tt.

The pseudo-resistors were a few GOhm, too low for 0.49 pF. We dropped the replica current with
three sink devices in series and doubled the replica's W/L. The corner is now 43 Hz at tt.

At ff_hot it is still 156 Hz, because the pseudo-resistors sit at the output common mode while the
replica sits at vocm. A pseudo-resistor in weak inversion doubles its conductance for each 25 mV
or so of extra V_SG. This row is listed as unmet.
