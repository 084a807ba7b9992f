# Spikes at the chopping edges

At +2 mV input the outputs jumped by about 12 mV towards zero at every chopping edge and took
some 50 ns to return, so the output ripple was 15.6 mVpp at tt where the square wave of the
residual offset was only 3.2 mVpp. A chip bench at tt with gp, gn, o1, o2, g1, g2 and the plates
of Cin and Cfb saved showed three things.

- The gate drivers of CH1 were not matched. c1_aa was an inverter and c1_bb a NOR, so one Cin
  plate reconnected about 1 ns before the other. The opening switches had pulled both floating
  plates 67 mV down, and that charge came back to one plate first.
- CH3 opened with CH1 and CH2, so o1 and o2 floated for the 9 ns dead time. The first stage
  drove them 145 mV apart on its response to the edge, and CH3 dumped that on g1 and g2.
- The main cause was timing. CH1 and CH2 move equal and opposite charges into gp and gn at every
  edge, 8 pF times the input swing against 0.49 pF times the output swing. Four CH1 quads and the
  1 kOhm source settle the input plates in about 27 ns, but four CH2 quads and the part switch
  settled the feedback plates in about 7 ns. For 20 ns the virtual ground carried the feedback
  charge alone, up to 12 mV between gp and gn, and the OTA answered it at full speed.

## Attempts

Each attempt is one chip bench run at tt on the schematic. The ripple figure is the edge ripple
of `scripts/measure/measure.py` (deviation of outp - outn from its own period average over the last five
periods of each window), which still holds the 3.1 mVpp square wave of the residual offset
because the ripple-reduction loop was not yet in the circuit.

| Attempt | Change | Edge ripple |
|---|---|---|
| before | four CH1 quads, CH2 straight to the part switch | 16.0 mVpp (15.5 over the period from 380 us) |
| 1 | CH1 drivers matched, CH3 on overlapping phases of its own | 15.5 mVpp over the period from 380 us (a run stopped at 420 us) |
| 2 | 40 kOhm in series with each Cfb, so its plates settle in about 27 ns as the input does | 7.2 mVpp |
| 3 | one CH1 quad (about 90 ns) and 160 kOhm in series with each Cfb | 4.7 mVpp |
| 4 | as 3, with the 160 kOhm split into two halves, one on each side of CH2 | 4.0 mVpp |

Attempt 1 removed the plate mismatch and the o1 float, but the spike stayed, because the
feedback charge still came first. Attempt 2 matched the two time constants and halved the
spike. Attempt 3 slowed both, which lowers the current that the outputs must supply to the Cfb
plates. With the residual offset nulled by a bench source in the OTA input joint, attempt 3
gives 1.81 mVpp at +-2 mV: a 1.3 mV step within 2 ns of the edge that decays over about 200 ns,
and a 0.3 mV undershoot over the next microsecond. The step is the charge that the node CH2
swaps (its junctions, its wire and the end of the resistor, about 20 fF) shares with the 2 pF
loads. Attempt 4 puts half of the resistor between each output and CH2, so that node no longer
sees the loads, and gives 1.64 mVpp the same way: a 1.0 mV bump 50 ns after the edge and a
0.4 mV undershoot near 400 ns. Other variants on the same bench, with the residual offset
nulled: 2 x 65 kOhm 2.63 mVpp, 2 x 55 kOhm 3.73 mVpp, 2 x 72.5 kOhm 1.81 mVpp, and attempt 3
with two CH2 quads instead of four 1.83 mVpp. The bump (feedback charge early) and the
undershoot (input charge early) trade against each other, because the two paths do not settle
with the same shape, so no single resistor removes both.

## CH2's own charge

With the loop cell in, the chip bench at tt read 2.17 mVpp of edge ripple and 1.96 us of edge
settling. The design review (DR32) traced the bump that grows with the signal to CH2's own
channel charge, about 0.9 fC at +-2 mV, half of it into Cfb through the 80 kOhm on its side. We
tried both of its cures, each as one chip bench run at tt with the core extracted and the other
blocks from their schematics:

    signoff sim signoff/vouchop.toml chip --corner tt --samples 0 -j 1 --out /tmp/runs/edges_chip_tt_<run>

| Run | Change | Edge ripple | Edge settle | Error at 0.5 us | Error at 1 us | Gain |
|---|---|---|---|---|---|---|
| base | 80 kOhm on each side of CH2 | 2.17 mVpp | 1.96 us | 1.16 mV | 0.73 mV | 16.013 V/V |
| a | CH2 at the outputs, the whole 160 kOhm between CH2 and the part switch | 2.74 mVpp | 1.86 us | 1.04 mV | 0.66 mV | 16.004 V/V |
| b | as base, with half-size dummies on ch2p and ch2n gated by inverted phs and phx | 2.22 mVpp | 1.98 us | 1.17 mV | 0.74 mV | 16.014 V/V |

The errors are the worst over the last five periods at +2 mV and at -2 mV, against the mean of
each half period's last microsecond. Run a brings back the step that attempt 3 showed: the
node that CH2 swaps shares its charge with the 2 pF loads, and the dip at 20 ns grows from
0.5 to 1.4 mV while the overshoot near 0.4 us shrinks by about a quarter. Run b changes
nothing beyond 0.05 mV, so the dummies, which take back the switches' charge on the Cfb side, do
not touch what sets the bump. The overshoot that sets the settling time is about 0.55 mV at
0.4 us per 2 mV of input and decays with the main loop's crossing (about 1 us), so it is the
feedback charge arriving in a different shape from the input charge, as in attempts 3 and 4,
rather than CH2's own charge. Neither change helped at tt, so neither was run at the other
corners and the design keeps the split resistors without dummies. With rrl low the same bench
reads 2.65 us, since the offset's square wave then steps by about 3 mV at each edge and settles
with the same 1 us.

## What is left

A slower feedback path, which would lower the bump, needs a slower input path, and the
input path can only be slowed by resistance in series with Cin, which adds its thermal noise
to the input: one CH1 quad already takes the .noise estimate from 38.0 to 42.3 nV/rtHz at
ff_hot. A larger series resistor on the Cfb side also lowers the feedback pole, which sits near
2 MHz, ten times the loop crossing, with 160 kOhm. The edge ripple row stays listed in
`signoff/pending` with its best figure.

## Fix kept

CH1 as one quad with matched NOR and NAND gate drivers, 160 kOhm of rppd in series with each
Cfb in vouchop_capnet (half between the output and CH2, half between CH2 and the part switch),
and CH3 on its own phases (ch3s and ch3x from vouchop_phases), which overlap
through the dead time so that o1 and o2 never float. On the schematic the chip gain at tt moved
from 15.915 to 16.003 V/V, because the edges no longer pull the output towards zero, and the
.noise estimate at ff_hot from 38.0 to 42.3 nV/rtHz.
