# High-pass corner spread over process

With the pseudo-resistors at 0.15/10 um and a replica of 64/2 um, the high-pass corner is 9.7 Hz
at ss_cold, 25 Hz at tt and 67 Hz at ff_hot, and `make crossings` finds 180 Hz and 204 Hz with fast
devices at -40 C, against the 100 Hz limit. A probe of the operating point (schematic, tt, ss_cold,
ff_hot and ff at -40 C) showed the replica current steady at 3.6 to 4.9 nA while each
pseudo-resistor device went from 25 GOhm to 1.1 GOhm. The replica's current is right, but its
fingers are 8 um wide against the pseudo-resistors' 0.15 um, and the narrow devices' threshold
moves differently with process, which counts exponentially in weak inversion.

Attempts, each run on the loop bench at tt, ss_cold, ff_hot and fast and cold:

1. A replica of 320/10 um, as long as the pseudo-resistors: 153 Hz and 173 Hz fast and cold.
2. Pseudo-resistors of 1/2 um, eight in series, a replica of 105 fingers of the same device and a
   quarter of the replica current: 20 Hz at tt and 21 to 24 Hz fast and cold, but the ss_cold
   operating point no longer converged. Eight in series at 2 um with the old current failed there
   too.
3. Four 1/1 um devices in series and a replica of 840 fingers of the same device, with their well
   at vocm to keep junction leakage off the OTA inputs: at ff_hot the replica sat at a V_GS of
   1 mV, since an unbiased 1/1 um finger already leaks more than the 6 pA it is meant to carry, and
   the corner rose to 663 Hz.
4. The same with the well at vdd: 14.5 Hz at ss_cold, 18.1 Hz at tt, 29.8 Hz at ff_hot, 22 and
   24 Hz fast and cold and 6.3 to 8.1 Hz slow and hot, with every crossing row met, but in a whole
   CI run ota_ac and noise no longer found their operating point at ss_cold, and the OTA inputs sat
   59 mV above vocm at ff_hot from the wider devices' junction leakage. Two devices in series with
   1680 replica fingers brought noise back at ss_cold but not ota_ac.

The design keeps the 0.15/10 um pseudo-resistors and the 64/2 um replica, and the fast, cold miss
stands in signoff/pending. Attempt 4 shows that matched fingers hold the corner, so what is left is
the operating point of the larger network at ss_cold.
