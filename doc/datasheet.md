# vouchop datasheet

vouchop amplifies a bridge sensor's differential output by 16 for a microcontroller's ADC. It
chops at 50 kHz, and it trims its own first-stage offset once after each enable with a 6-bit
current DAC and a half unit, driven by a successive-approximation search at 1 MHz.

Unless a figure says otherwise, it comes from one whole CI run (`.ci/run` on a clean clone of
commit 4e1add7, 2026-12-26): its `signoff run signoff/vouchop.toml` at the corners tt (1.2 V,
27 C), ss_cold (1.14 V, -40 C, worst-case passives) and ff_hot (1.26 V, 85 C, best-case
passives), with 10 mismatch seeds at each corner for the calibration rows. In that run the
first stage, the chopper and the trim DAC are simulated from their extracted layouts (devices
and wire capacitance). The other blocks, the ripple-reduction loop among them, come from their
schematics with estimated wire loads. The chip benches run with rrl high.
Figures marked "model" come from rtl/vouchop_model.sv with the parameters that its model bench
measured at the same corner.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| inp, inn | in | 350 mV common mode | differential input, from a 1 kOhm source |
| outp, outn | out | 600 mV common mode | outputs, 2 pF each |
| vocm | in | 600 mV | output common-mode reference, also the calibration tie level |
| ib | in | 5 uA | bias current, drawn out of the pin; pok rises for any ib from 3.6 to 10 uA at every corner and seed (Start-up and calibration) |
| clk_chop | in | 0 to vdd | 50 kHz chopping clock |
| clk_cal | in | 0 to vdd | 1 MHz calibration clock, may stop once ready is high |
| en | in | 0 to vdd | enable; each rise starts a calibration; raise en only once the supply is within 1.14 to 1.26 V |
| ready | out | 0 to vdd | high once the code is found; the outputs are undefined while it is low |
| rrl | in | 0 to vdd | mode: high runs the ripple-reduction loop after calibration, low holds it at its null |
| vdd, vss | supply | 1.14 to 1.26 V, 0 V | supply and ground |

The analog top (cells/vouchop.spice) brings out cal, bal, strobe, trim5 to trim0, trimh, cmp and
pok, which run between it and the calibration logic (rtl/vouchop_cal.sv).

## Operating conditions

| Parameter | Value |
|---|---|
| Supply | 1.14 to 1.26 V |
| Temperature | -40 to 85 C |
| Input common mode | 350 mV, 1 kOhm source |
| Differential input range | +-12 mV (gain within 2 %, chip_range bench) |
| Output common mode | vocm, 600 mV |
| Load | 2 pF on each output |

## Performance

| Parameter | tt | ss_cold | ff_hot | Limit | Source |
|---|---|---|---|---|---|
| Gain, choppers clocked, 2 mV input (V/V) | 16.013 | 16.051 | 15.985 | 15.68 to 16.32 | transistors |
| Gain with rrl low (V/V) | 16.016 | | | 15.68 to 16.32 at tt (own row) | transistors |
| Gain with +-12 mV input (V/V) | 16.018 | 16.055 | 15.991 | 15.68 to 16.32 (own row) | transistors |
| Gain after a 20 us supply ramp and a 100 us disable (V/V) | 16.010 | 16.048 | 15.981 | 15.68 to 16.32 (own row) | transistors |
| Gain, choppers clocked, chip bench stimulus (V/V) | 16.014 | 16.052 | 15.985 | 15.68 to 16.32 (own row) | model |
| Model gain against the transistors', loop running (%) | -0.075 | -0.089 | 0.274 | within 0.5 | model and transistors |
| OTA DC gain, choppers held (dB) | 83.8 | 85.2 | 83.0 | at least 66 | transistors |
| Loop phase margin (deg) | 95.0 | 97.5 | 93.1 | at least 55 | transistors |
| High-pass corner (Hz) | 25.8 | 10.1 | 69.0 | at most 100 | transistors |
| Common-mode overshoot (%) | 4.4 | 17.7 | 0.0 | at most 25 | transistors |
| Output common mode after start-up (mV) | 601.4 | 594.5 | 609.1 | 580 to 620 | transistors |
| Trim step at the input, largest of 63 (mV) | 0.353 | 0.357 | 0.346 | at most 0.4 | transistors |
| Input noise at 50 kHz, .noise estimate, loop at its null (nV/rtHz) | 37.6 | 32.1 | 42.4 | at most 45 (stretch) | transistors |
| Supply current, loop running (uA) | 147.0 | | | at most 200 at tt | transistors |
| Chopper switch at 0.5 V (kOhm) | 14.9 | 19.3 | 14.0 | at most 300 (own row) | transistors, extracted |
| Non-overlap of the chopper phases (ns) | 8.6 | 10.3 | 7.3 | at least 2 (own row) | transistors |
| CH3 overlap through the dead time (ns) | 8.7 | 10.3 | 7.4 | at least 2 (own row) | transistors |

The supply current row is held at tt only. The o1 window (a run of `make headroom` before the
loop and the edge work, schematic only) kept at least 111 mV above V_DSAT on the fold source, the
PMOS cascode, the NMOS cascode and the sink at ss_cold, tt and ff_hot; it was not rerun. The
crossings of process against temperature and supply are in [crossings.md](crossings.md), made
on the circuit of commit 093251c, before the boost chopper. Fast devices at -40 C miss the high-pass
corner there (210.9 Hz at 1.26 V), the loop bench found no operating point with fast devices at
-40 C and 1.14 V, and the loop's time constant spreads from 23.8 us (fast, -40 C) to 59.5 us
(slow, 85 C) against 32 to 57 us, because Gm4's own g_m falls with temperature on top of its
tail ([failures/rrl_tau_spread.md](failures/rrl_tau_spread.md)).

The noise figure is an estimate. ngspice has no periodic noise analysis, so it comes from .noise
with the choppers held, where the first stage's 1/f noise is still in band. The noise bench holds
the ripple-reduction loop at its null with rrl low. Gm4 then stays biased, so its noise, the
loop's only contribution near 50 kHz at the input, is in the estimate, and the integrator has the
DC path that .noise needs.

## Start-up and calibration

After en rises (with pok high), the logic waits two cycles, runs six trials of 16 cycles from the
MSB down, drops cal after the LSB and raises ready eight cycles later. That is 106 cycles of
clk_cal, 106 us at 1 MHz, against the limit of 120, in every run of the trim bench: 10 seeds at
each corner and one run with fast devices at 1.26 V and -40 C. The outputs settle to their common
mode within the first chopping periods after a supply ramp (output common mode above). clk_cal
may stop once ready is high, and the code then holds until the next rise of en. Dropping en or
pok at any time resets the logic, which restarts the search from mid-scale.

pok shows that the bias current flows. It compares a quarter copy of ib with a long NMOS
pull-down, so it stays low with the ib pin open and rises once ib passes a threshold. The pok
bench sweeps ib on the bias block alone at tt, ss and ff, each at 1.14 and 1.26 V and at -40 and
85 C.

| Parameter | Value | Where |
|---|---|---|
| ib at which pok rises, every corner and crossing | 1.31 to 3.41 uA | 3.41 uA with fast devices at 1.26 V and -40 C |
| The same, 10 seeds at tt at each crossing | 1.45 to 3.19 uA | 3.19 uA at 1.26 V and -40 C |
| The same, 10 seeds at every corner and crossing | 1.29 to 3.53 uA | 3.53 uA with fast devices at 1.26 V and -40 C |
| pok with 5 uA and with 10 uA of ib | the supply | every corner, crossing and seed |
| pok with the ib pin open | below 10 uV | every corner and crossing |

The row with seeds at every corner comes from `signoff sim signoff/vouchop.toml pok --corner
tt,ss_cold,ff_hot --at temp=-40,85 --at vdd=1.14,1.26 --samples 10` on this circuit, outside CI,
which runs the seeds at tt alone.

pok does not yet check the supply, so en must rise after the supply has reached its range. With
en held high through a slow supply ramp the search runs on a low supply and keeps a wrong code
until the next rise of en.

![chip bench at tt](chip_tt.png)

The plot is the chip bench at tt (`make chip`, core extracted, other blocks schematic). The
outputs swing during the six trials, ready rises 106 cycles after en, and the output steps from
+32 mV to -32 mV as the input goes from +2 mV to -2 mV.

## Offset and calibration

| Parameter | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|
| Offset before trim, 10 seeds (mV) | -3.88 to +2.19 | -3.79 to +2.18 | -3.95 to +2.22 | transistors |
| Offset after trim, 10 seeds (mV) | -0.168 to +0.228 | -0.093 to +0.207 | -0.129 to +0.175 | transistors |
| Offset after trim, 200 seeds, sigma (mV) | 0.107 | 0.102 | 0.101 | model |
| Offset after trim, 200 seeds, worst (mV) | 0.230 | 0.258 | 0.259 | model |
| Parts within 0.5 mV, 200 seeds | 200 | 200 | 200 | model |
| Output difference at the end of a balance, 10 seeds (mV) | 1.0 to 5.2 | 7.5 to 21.4 | 0.5 to 3.3 | transistors |
| Residual clocked offset, 10 seeds, rrl high (uV) | -17.6 to +15.4 | | | transistors |

The search keeps a bit while outp is still above outn. A half unit sits on one side while cal is
high and moves to the other when cal falls, so the offset after trim is centred on zero within
half a step plus the step error. The trim unit current follows the input pair's g_m through a
quarter-size replica pair with 40 mV between its gates, which holds the step near 0.35 mV at
every corner.

The 200-seed figures come from `make calibration200` ([model_calibration.md](model_calibration.md)),
which runs the model bench at each corner and then calibrates the model over seeds 1 to 200. Each
seed draws the untrimmed offset with a 1.7 mV sigma, which the trim bench's seeds showed before
the loop cell was added. The ten seeds of the run above show 2.3 mV, so the 200-seed record
assumes a smaller spread than they do. The unit matching, unit-current scale, second-stage offset
and latch offset are drawn with sigmas estimated from the kit's matching coefficients (not
measured).

![calibration histogram](model_calibration.png)

## Offset over temperature

The code is found once, at the temperature of the part when en rises, and held. `make drift`
([drift.md](drift.md), transistors, core extracted, tt process, 10 seeds) calibrates each seed at
27 C, holds its code and reads the offset again at both ends of the range.

| Parameter | -40 C | 27 C | 85 C |
|---|---|---|---|
| Offset of a part trimmed at 27 C, 10 seeds (mV) | -0.274 to +0.165 | -0.207 to +0.077 | -0.163 to +0.135 |
| Ripple estimate from that offset, worst seed (mVpp) | 9.3 | 7.0 | 5.5 |

Because the unit current follows g_m1, the correction moves by at most 0.21 mV from 27 C to either
end. The ripple row is an estimate, not a simulation: a first-stage offset reaches the outputs as a
50 kHz square wave of about 2/beta, 34 times itself, peak to peak.

## Output ripple and the rrl mode

With rrl high (the main mode) the ripple-reduction loop runs after calibration. It senses the
outputs through two 0.25 pF capacitors whose Gm3 plates are tied to a level of their own in both
dead times, so in each half period it sees how far the outputs have moved since the last edge.
CH4 demodulates Gm3's current on the CH3 phases into 3 pF behind regulated cascodes, with Gm3's
loads and the cascodes' boost amplifiers chopped in step, a hold capacitor samples the
integrator in the dead time before each phs rise, and Gm4, whose tail follows g_m1 like the trim
units, steers the correction into the first stage's fold nodes. While cal is high or rrl is low
the loop is held at its null with Gm4 biased, so the search trims Gm4's offset with the rest, and
three latches release it in the dead time before a phs rise one to two periods after cal falls.
A fall of rrl resets it and a rise starts it from its null. With rrl low the outputs still carry
the two sense capacitors.

| Parameter | tt | ss_cold | ff_hot | Limit | Source |
|---|---|---|---|---|---|
| Square wave 15 periods after release, +-0.3 mV residual (mVpp) | 0.028 | 0.022 | 0.115 | at most 0.3 (own row) | transistors, loop bench |
| Loop time constant, after the release and after the change (us) | 38.6, 43.5 | 36.5, 41.3 | 50.1, 53.8 | 32 to 57 (own row) | transistors, loop bench |
| Loop DC gain | 1154 | 2017 | 1197 | at least 300 (own row) | transistors, loop bench |
| Correction range referred to the input (mV) | 1.28 | 1.22 | 1.26 | at least 1 (own row) | transistors, rrl_range |
| Square wave over a 7.5 mV/ms input ramp (mVpp) | 0.101 | 0.101 | 0.163 | at most 0.3 (own row) | transistors, rrl_ramp |
| Square wave 15 periods after the +-12 mV steps, rise and fall (mVpp) | 0.012 | 0.009 | 0.024 | at most 0.3 (own row) | transistors, chip_range |
| Square wave at +-2 mV, rrl high (mVpp) | 0.37 | 0.30 | 0.67 | | transistors, chip bench |
| Square wave at +-2 mV, rrl low (mVpp) | 3.11 | | | | transistors, chip bench |
| Square wave at +-2 mV, rrl high, 10 seeds (mVpp) | 0.34 to 0.48 | | | at most 0.3 (own row, missed) | transistors, chip bench |
| Edge ripple at +-2 mV, rrl high (mVpp) | 2.17 | 1.79 | 3.48 | at most 1 (own row, missed) | transistors, chip bench |
| Edge ripple at +-2 mV, rrl low (mVpp) | 3.85 | | | | transistors, chip bench |
| Settling after each edge to 0.3 mV, +-2 mV (us) | 1.97 | 2.06 | 2.09 | at most 1 (own row, missed) | transistors, chip bench |
| Edge ripple at +-12 mV, rrl high (mVpp) | 10.1 | 8.2 | 15.1 | | transistors, chip_range |
| Settling after each edge to 0.3 mV, +-12 mV (us) | 7.62 | 5.18 | 8.58 | at most 3 (stretch, missed) | transistors, chip_range |
| Square wave, +2 mV held through calibration, less that at zero input (mVpp) | -0.96 | | | within 2 (own row) | transistors, chip_stored |

The edge ripple is the deviation of outp - outn from its own chopping-period average over the
last five periods at +2 mV and at -2 mV, which is what an ADC sampling at an arbitrary time sees
on top of the signal. Before the edge work it was 16.0 mVpp at tt on the same bench; the cause
and the attempts are in [failures/edge_spikes.md](failures/edge_spikes.md). What is left is an
overshoot of about 0.55 mV per 2 mV of input near 0.4 us after each edge, which decays with the
main loop's 1 us crossing, and at +-12 mV a droop of the pseudo-resistors from the chopped Cfb
plates ([failures/edge_tail.md](failures/edge_tail.md)).

A step of the input kicks the loop, because the loop cannot tell one period of square wave from
a step. The chip bench's +-2 mV flip at 340 us kicks its square wave to about 10 mVpp, and the
minus window's last five periods still hold 0.1 to 0.8 mVpp of that settling, which is why the
square wave and the edge ripple read higher there than in the plus window. The +-12 mV flips of
chip_range, on a clk_chop rise and back on a fall, saturate Gm3 for one half period, which bounds
the kick to a third of the loop's range, and fifteen periods later the square wave is back under
0.03 mVpp. Three guards that would have kept a step out of the integrator are recorded in
[failures/rrl_step_guard.md](failures/rrl_step_guard.md).

## Sampling the outputs

The microcontroller makes clk_chop, so its ADC can sample at a fixed delay after each edge. The
error against that delay at each corner, at +-2 mV and at +-12 mV, is in
[sampling_window.md](sampling_window.md). At +-2 mV the outputs are within 0.3 mV of their settled
half-period value from about 2 us after each edge, and at +-12 mV from about 8 us. We suggest one
sample in each half period at the same delay, 8 us or later, averaged in pairs, which also
cancels what the two halves do not share.

The model carries the loop (see [model.md](model.md)); its records of the square wave after ready
over 200 seeds with the loop on and off, and of a part trimmed at 27 C and moved to -40 C and 85 C,
are in [model_rrl.md](model_rrl.md) and [model_rrl_drift.md](model_rrl_drift.md). They were made
with the model's values from block runs of the loop cell before its boost amplifiers were
chopped, and the model carries no mismatch of the loop's own devices. The model's spectra with rrl low,
from before the edge work, are in [model_ripple.md](model_ripple.md).

![ripple spectrum](model_ripple.png)

## Area

| Cell | Area (um2) | Size (um) | Source |
|---|---|---|---|
| vouchop_stage1 | 4654.9 | 46.12 x 100.93 | drawn |
| vouchop_trimdac | 12168 | 151.76 x 80.18 | drawn |
| vouchop_chopper | 52.98 | 9.94 x 5.33 | drawn, seven used |
| vouchop_capnet | 16817 | | estimated |
| vouchop_stage2 | 20995 | | estimated |
| vouchop_bias | 11474 | | estimated |
| vouchop_rrl | 11516 | | estimated |
| vouchop_cmfb | 3129 | | estimated |
| vouchop_phases | 1141 | | estimated |
| vouchop_latch | 320 | | estimated |
| Whole amplifier, without the logic | about 82600 | | estimated |
| Calibration logic, routed (98 cells, 2010 um2 of them) | 11686 | 110.4 x 105.8 core | OpenROAD |

The drawn areas are the CELL.area_um2 figures of `signoff run signoff/vouchop_core.toml` in the
same CI run. The seven choppers (CH1 as one quad, CH2 as four, CH3 and the loop's CH4) use the
one drawn cell.
The other blocks are not drawn yet, and their areas are estimates from scripts/tables/area_estimate.py:
each transistor and resistor footprint, times the ratio of drawn area to device footprint of the
three drawn cells (4.0), plus the MIM plates as they are.

![stage 1](layout_vouchop_stage1.png) ![trim DAC](layout_vouchop_trimdac.png) ![chopper](layout_vouchop_chopper.png)
