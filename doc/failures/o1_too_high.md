# o1 left no room for the PMOS cascode

In the first cut the second-stage device was 0.8/2 um. At 20 uA its V_GS put o1 at 0.79 V at tt,
and the PMOS cascode above o1 kept only 40 mV above its V_DSAT.

The cause was a second-stage device that was too long for its current. We now use 1.6/1 um, which
sits near 0.52 V at tt (o1_mv in the ota_ac bench) with little drift over temperature. The fold
source and the PMOS cascode then have about 190 and 160 mV of margin at tt.
