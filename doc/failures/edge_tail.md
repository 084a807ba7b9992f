# Slow tail after the edges at +-12 mV

At +-12 mV the outputs took most of each half period to settle after a chopping edge. The
chip_range bench at tt read an edge settling time of 7.62 us, and 8.58 us at ff_hot, where
+-2 mV on the chip bench settles in about 2 us at every corner. The error against the settled
value was 0.95 mV at 4 us and 0.24 mV at 8 us at tt, and at ff_hot still 1.78 mV at 4 us.

## What the probe showed

We ran chip_range at tt and ff_hot with the core extracted and the nodes around the feedback
network saved besides the outputs: fop, fon, ch2p, ch2n, the plates of Cfb (fbp, fbn) and the
nodes between the series resistors and the part switches, gp and gn, the Cin plates, o1, o2,
g1, g2, f1, f2, vcmfb, phs, phx, d1 and d2.

    signoff sim signoff/vouchop.toml chip_range --corner tt --samples 0 -j 1 --out /tmp/runs/edges_range_tt_base
    signoff sim signoff/vouchop.toml chip_range --corner ff_hot --samples 0 -j 1 --out /tmp/runs/edges_range_ff_base

The extra `save` and a second `wrdata` were added to the deck for these runs only. No device
probe was needed, so neither run used `--schematic`. CH2's drop can be read from its nodes: 1 us
after an edge fop and ch2p differ by less than 0.1 mV at tt, and the 80 kOhm resistor on the
Cfb side carries under 1 nA. So CH2's resistance at the larger swing does not set the tail.

The OTA settles well before the output. At 2 us after an edge gp - gn is within 0.03 mV of its
final value, o1 - o2 within 0.11 mV and g1 - g2, f1 - f2 and vcmfb within 0.06 mV, and at 4 us
all of them are within 0.02 mV while the output is still 0.94 mV off. Its
deviation is matched by the difference of the Cfb plates, and beyond about 3 us it is a straight
line: the error at delay t is 0.162 mV/us times (9.49 us - t) at tt, which gives the 0.57 mV at
6 us and 0.24 mV at 8 us that the bench reads. At ff_hot the slope is 0.32 mV/us. The sign is the
same after rising and falling edges, so the magnitude of the output droops through every half
period, and the main loop restores it at the next edge with its crossing near 170 kHz (about
1 us). That restoring step and the ramp together read as the "3.5 us decay" of the design
review (DR37), and the hump at ff_hot is the same step on a steeper ramp.

## Cause

The droop is charge leaking into gp and gn through the pseudo-resistors. Each pair runs from
the Cfb plate on the CH2 side (fbp, fbn) to the OTA input, and that plate carries the output's
square wave. At +-12 mV and tt the plates sit at 0.696 V and 0.504 V against gp and gn at
0.595 V, so one pair sees +101 mV and the other -91 mV. A PMOS pseudo-resistor with its gate at
vgr conducts exponentially in its higher terminal, because that terminal is its source. A DC
sweep of one pair at tt, fed from the 64/2 um replica at 5 nA (a small deck, ngspice alone),
gives:

| Across the pair | Current |
|---|---|
| +101 mV | 76 pA |
| -91 mV | -1.6 pA |
| +21 mV | 2.1 pA |
| -11 mV | -0.55 pA |

The two pairs together put (76 + 1.6) pA into the virtual ground, and the loop holds gp - gn
by moving the outputs, at 77.6 pA / 0.488 pF = 160 V/s against the 162 V/s that the bench
reads. At +-2 mV (+21 and -11 mV) the same sum gives 5 V/s, 0.05 mV over a half period. So the
tail follows the exponential of the swing, which is why it grows faster than the signal. At
ff_hot the output common mode is 614 mV while gp and gn sit at 597 mV, so the high plate is
113 mV above them and the ramp doubles.

The same imbalance moves the input common mode. The pairs put about 37 pA of net current into
gp and gn, and the bench shows their common mode rising by 4.5 mV/ms (0.5951 V at 325 us,
0.5961 V at 545 us at tt). The DC sweep finds the balance near 0.678 V, with 39 pA each way, so a
part held at +-12 mV for some milliseconds moves its OTA inputs about 80 mV up. No bench runs
long enough to show that, and the droop stays near 160 V/s there because the balance only
shares the current between the two half periods.

## What was tried

A pseudo-resistor four times weaker (both devices of each pair 0.15/40 um in place of
0.15/10 um, the replica unchanged) cuts the current at every swing by 3.9 in the DC sweep. One
run of chip_range at tt with that change:

    signoff sim signoff/vouchop.toml chip_range --corner tt --samples 0 -j 1 --out /tmp/runs/edges_range_tt_c

| Figure at tt, +-12 mV | 0.15/10 um | 0.15/40 um |
|---|---|---|
| edge settling | 7.62 us | 3.85 us |
| error at 2 us | 1.83 mV | 1.01 mV |
| error at 4 us | 0.95 mV | 0.28 mV |
| error at 8 us | 0.24 mV | 0.057 mV |
| gain | 16.018 V/V | 16.020 V/V |

The error at 8 us fell by 4.2, which confirms the cause by a run.

The same change at ff_hot took the edge settling of chip_range from 8.58 to 5.37 us and the
error at 8 us from 0.49 to 0.12 mV, with the gain at 15.998 V/V, but the square wave over the
last periods rose from 0.73 to 1.20 mVpp
(`--out /tmp/runs/edges_range_ff_c`). On the chip bench at tt the same change lost the
operating point with rrl high ("Transient op failed, timestep too small"), while the run with
rrl low read 16.014 V/V (`signoff sim signoff/vouchop.toml chip --corner tt --samples 0 -j 1
--out /tmp/runs/edges_chip_tt_c`). That is the failure of the weaker networks in the
high-pass work (the note "High-pass corner spread over process", attempts 2 and 4), and a run that cannot converge fails, so
the change was not kept. ota_ac at ss_cold did converge with it (85.2 dB, trim step 0.357 mV).
The chip bench at ff_hot was started with it and stopped once tt had failed, and chip_range at ss_cold was not run with it.

## What is left

The design keeps the 0.15/10 um pseudo-resistors, so the ramp stays, and edge_settle_range
stands as a stretch row. Even without the ramp, the overshoot of about 3.9 mV at 0.5 us that
scales with the signal (the same shape as at +-2 mV, in the note "Spikes at the chopping edges") needs about 3 us to
fall under 0.3 mV with the loop's 1 us. Two cures reach the cause and keep the network's
strength near what the operating point needs:

- A pseudo-resistor whose gate follows its own pair instead of vgr (for example a replica
  referenced to the midpoint of the pair), so that the plate's level above vocm no longer
  counts in its conduction.
- A weaker pair, as tried, with the operating point of the chip bench found again, by a
  `.nodeset` of gp and gn or a tie held through the first operating point.
