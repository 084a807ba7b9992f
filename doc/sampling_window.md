# Sampling window after the chopping edges

The outputs of vouchop settle after every edge of clk_chop, both rising and falling, because the
choppers swap the feedback network and the ripple-reduction loop's correction at that moment.
An ADC that samples at an arbitrary time reads the spike and the settling as a gain error of
up to several percent. The microcontroller makes clk_chop, so it can sample at a fixed delay
after each edge instead, and every sample then carries the error listed below for that delay.

We measure the error as the largest distance of outp - outn from its settled value at the
given delay, over every edge of the last five chopping periods at a positive and at a negative
input (ten half periods each). The settled value of a half period is the mean of outp - outn
over its last microsecond, ending 5 ns before the next edge. The settling time is the delay
from which the output stays within 0.3 mV of that value until the next edge, for the worst
edge. Both come from `scripts/measure/measure.py` (chip mode), which prints them as edge_settle_us and
edge_error_<delay>ns_mv.

## Error against the sampling delay

At +-2 mV input, chip bench (rrl high), error in mV:

| Delay after the edge | tt | ss_cold | ff_hot |
|---|---|---|---|
| 0 us | 1.15 | 0.99 | 1.66 |
| 0.1 us | 1.04 | 1.44 | 2.24 |
| 0.2 us | 1.17 | 1.67 | 1.29 |
| 0.5 us | 1.16 | 1.44 | 1.08 |
| 1 us | 0.73 | 0.88 | 0.70 |
| 2 us | 0.29 | 0.32 | 0.32 |
| 3 us | 0.13 | 0.12 | 0.17 |
| 4 us | 0.06 | 0.05 | 0.11 |
| 5 us | 0.04 | 0.02 | 0.07 |
| 6 us | 0.02 | 0.01 | 0.05 |
| 7 us | 0.02 | 0.01 | 0.04 |
| 8 us | 0.01 | 0.00 | 0.02 |
| 9 us | 0.00 | 0.00 | 0.01 |
| settling time (0.3 mV band) | 1.96 us | 2.06 us | 2.09 us |
| edge ripple (mVpp) | 2.17 | 1.79 | 3.48 |

Runs: `signoff sim signoff/vouchop.toml chip --corner tt --samples 0 -j 1 --out
/tmp/runs/edges_chip_tt_base` at tt, and the same with ss_cold into edges_chip_ss_base and
ff_hot into edges_chip_ff_base.

At +-12 mV input, chip_range bench (rrl high), error in mV:

| Delay after the edge | tt | ss_cold | ff_hot |
|---|---|---|---|
| 0 us | 1.14 | 1.00 | 2.03 |
| 0.1 us | 2.58 | 4.59 | 7.81 |
| 0.2 us | 2.95 | 6.65 | 2.42 |
| 0.5 us | 4.20 | 6.36 | 2.73 |
| 1 us | 3.10 | 4.06 | 2.68 |
| 2 us | 1.83 | 1.71 | 2.41 |
| 3 us | 1.26 | 0.83 | 2.10 |
| 4 us | 0.95 | 0.48 | 1.78 |
| 5 us | 0.74 | 0.32 | 1.47 |
| 6 us | 0.57 | 0.23 | 1.15 |
| 7 us | 0.40 | 0.15 | 0.82 |
| 8 us | 0.24 | 0.09 | 0.49 |
| 9 us | 0.08 | 0.03 | 0.16 |
| settling time (0.3 mV band) | 7.62 us | 5.18 us | 8.58 us |
| edge ripple (mVpp) | 10.12 | 8.17 | 15.12 |

Runs: `signoff sim signoff/vouchop.toml chip_range --corner tt --samples 0 -j 1 --out
/tmp/runs/edges_range_tt_base`, and the same into edges_range_ss_base and edges_range_ff_base.
These decks also saved some inner nodes for the failure note on the slow tail, which changes
no figure.

The circuit and the benches were those of commit 5c8e14a, and the figures come from the
measurement script of the commit that added this file. In every run the first stage, the
chopper and the trim DAC come from their extracted layouts and the other blocks from their
schematics. Each table holds one run per corner and no mismatch seeds.

## Choosing the delay

At +-2 mV the error falls under 0.3 mV from about 2.1 us at every corner, and under 0.12 mV
from 4 us. At +-12 mV the error falls with the output's droop through each half period,
so it shrinks almost linearly towards the end of the half period (the cause is in the
failure note [Slow tail after the edges at +-12 mV](failures/edge_tail.md)). A sample at 8 us
is within 0.24 mV at tt and 0.49 mV at ff_hot. A delay of 8 us therefore serves the whole
input range within 0.5 mV (0.26 % of the 192 mV output at 12 mV), and leaves 2 us for the ADC
to acquire before the next edge. The part should
sample both halves of each period at the same delay, because the ripple-reduction loop's
correction differs between the two halves for a moving input (design review, DR38).

## Limits

The edge_settle row asks for at most 1 us at +-2 mV at every corner, and the runs above miss it
(1.96, 2.06 and 2.09 us). The stretch row edge_settle_range asks for 3 us at +-12 mV and reads
5.2 to 8.6 us. The first microsecond carries the bump and the overshoot of the feedback
charge and the input charge arriving in different shapes (failure note
[Spikes at the chopping edges](failures/edge_spikes.md), section CH2's own charge).
