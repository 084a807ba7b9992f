# vouchop datasheet

vouchop amplifies a bridge sensor's differential output by 16 for a microcontroller's ADC. It
chops at 50 kHz, and it trims its own first-stage offset once after each enable with a 6-bit
current DAC and a half unit, driven by a successive-approximation search at 1 MHz.

Unless a figure says otherwise, it comes from one whole CI run (`.ci/run` on a clean clone of
commit ebd3b61, 2026-12-25): its `signoff run signoff/vouchop.toml` at the corners tt (1.2 V,
27 C), ss_cold (1.14 V, -40 C, worst-case passives) and ff_hot (1.26 V, 85 C, best-case
passives), with 10 mismatch seeds at each corner for the calibration rows. In that run the
first stage, the chopper and the trim DAC are simulated from their extracted layouts (devices
and wire capacitance). The other blocks come from their schematics with estimated wire loads.
Figures marked "model" come from rtl/vouchop_model.sv with the parameters that its model bench
measured at the same corner.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| inp, inn | in | 350 mV common mode | differential input, from a 1 kOhm source |
| outp, outn | out | 600 mV common mode | outputs, 2 pF each |
| vocm | in | 600 mV | output common-mode reference, also the calibration tie level |
| ib | in | 5 uA | bias current, drawn out of the pin |
| clk_chop | in | 0 to vdd | 50 kHz chopping clock |
| clk_cal | in | 0 to vdd | 1 MHz calibration clock, may stop once ready is high |
| en | in | 0 to vdd | enable; each rise starts a calibration |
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
| Gain, choppers clocked, 2 mV input (V/V) | 15.915 | 15.921 | 15.915 | 15.68 to 16.32 | transistors |
| Gain with +-12 mV input (V/V) | 15.921 | 15.927 | 15.922 | 15.68 to 16.32 (own row) | transistors |
| Gain after a supply ramp and a 100 us disable (V/V) | 15.915 | 15.921 | 15.915 | 15.68 to 16.32 (own row) | transistors |
| Gain, choppers clocked, chip bench stimulus (V/V) | 15.912 | 15.921 | 15.912 | 15.68 to 16.32 (own row) | model |
| Model gain against the transistors' (%) | -0.020 | 0.000 | -0.030 | within 0.5 | model and transistors |
| OTA DC gain, choppers held (dB) | 83.8 | 85.1 | 82.9 | at least 66 | transistors |
| OTA unity-gain frequency from the integration slope (MHz) | 2.94 | 3.17 | 2.86 | | model bench |
| Loop phase margin (deg) | 97.2 | 100.6 | 94.6 | at least 55 | transistors |
| High-pass corner (Hz) | 25.0 | 9.7 | 67.2 | at most 100 | transistors |
| Common-mode overshoot (%) | 4.3 | 14.9 | 0.6 | at most 25 | transistors |
| Output common mode after start-up (mV) | 600.7 | 593.8 | 608.3 | 580 to 620 | transistors |
| Trim step at the input, largest of 63 (mV) | 0.353 | 0.356 | 0.346 | at most 0.4 | transistors |
| Trim range from mid-scale (mV) | 10.81 | 10.72 | 10.67 | at least 4 sigma of the untrimmed offset | transistors |
| Input noise at 50 kHz, .noise estimate (nV/rtHz) | 33.6 | 28.5 | 38.0 | at most 45 (stretch) | transistors |
| Supply current (uA) | 146.8 | | | at most 200 at tt | transistors |
| Chopper switch at 0.5 V (kOhm) | 14.9 | 19.3 | 14.0 | at most 300 (own row) | transistors, extracted |
| Non-overlap of the chopper phases (ns) | 8.6 | 10.2 | 7.3 | at least 2 (own row) | transistors |

The supply current row is held at tt only. The trim range is ota_ac's range_mv, printed beside
the step. The o1 window (a run of `make headroom` on the same sources, schematic only) keeps at
least 111 mV above V_DSAT on the fold source, the PMOS cascode, the NMOS cascode and the sink at
ss_cold, tt and ff_hot. The crossings of process against temperature and supply are in
[crossings.md](crossings.md). Fast devices at -40 C miss the high-pass corner there (180 to 204 Hz).

The noise figure is an estimate. ngspice has no periodic noise analysis, so it comes from .noise
with the choppers held, where the first stage's 1/f noise is still in band.

## Start-up and calibration

After en rises (with pok high), the logic waits two cycles, runs six trials of 16 cycles from the
MSB down, drops cal after the LSB and raises ready eight cycles later. That is 106 cycles of
clk_cal, 106 us at 1 MHz, at every corner and seed, against the limit of 120. The outputs settle
to their common mode within the first chopping periods after a supply ramp (output common mode
above). clk_cal may stop once ready is high, and the code then holds until the next rise of en.
Dropping en or pok at any time resets the logic, which restarts the search from mid-scale.

![chip bench at tt](chip_tt.png)

The plot is the chip bench at tt (`make chip`, core extracted, other blocks schematic). The
outputs swing during the six trials, ready rises 106 cycles after en, and the output steps from
+32 mV to -32 mV as the input goes from +2 mV to -2 mV.

## Offset and calibration

| Parameter | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|
| Offset before trim, 10 seeds (mV) | -3.70 to +1.88 | -3.73 to +1.85 | -3.66 to +1.92 | transistors |
| Offset after trim, 10 seeds (mV) | -0.215 to +0.083 | -0.224 to +0.213 | -0.102 to +0.212 | transistors |
| Offset after trim, 200 seeds, sigma (mV) | 0.107 | 0.102 | 0.101 | model |
| Offset after trim, 200 seeds, worst (mV) | 0.230 | 0.258 | 0.259 | model |
| Parts within 0.5 mV, 200 seeds | 200 | 200 | 200 | model |
| Output difference at the end of a balance, 10 seeds (mV) | 1.0 to 4.7 | 6.9 to 16.8 | 0.5 to 2.9 | transistors |
| Residual clocked offset, 10 seeds (uV) | -15.7 to +10.5 | | | transistors |

The search keeps a bit while outp is still above outn. A half unit sits on one side while cal is
high and moves to the other when cal falls, so the offset after trim is centred on zero within
half a step plus the step error. The trim unit current follows the input pair's g_m through a
quarter-size replica pair with 40 mV between its gates, which holds the step near 0.35 mV at
every corner.

The 200-seed figures come from `make calibration200` ([model_calibration.md](model_calibration.md)),
which runs the model bench at each corner and then calibrates the model over seeds 1 to 200. Each
seed draws the untrimmed offset with the 1.7 mV sigma that the trim bench's seeds show, and the
unit matching, unit-current scale, second-stage offset and latch offset with sigmas estimated
from the kit's matching coefficients (not measured).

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

## Output ripple

| Parameter | Value | Source |
|---|---|---|
| 50 kHz square wave, zero input, tt | 3.15 mVpp | transistors, chip_stored bench |
| 50 kHz square wave, +2 mV held through calibration, tt | 3.13 mVpp | transistors, chip_stored bench |
| Whole ripple, zero input, tt | 3.9 mVpp | transistors, chip_stored bench |
| Whole ripple, +2 mV input, tt | 15.6 mVpp | transistors, chip_stored bench |
| Whole ripple, +-2 mV input, tt, ss_cold, ff_hot | 15.6, 15.8, 13.8 mVpp | transistors, chip bench |
| 50 kHz line after trimming a 1 mV offset, tt | 2.86 mV peak | model, `make ripple` |

The ripple has two parts. The square wave comes from the residual first-stage offset and is the
same whether or not an input was present during calibration, which shows that the input short
holds no charge on Cin. On top of it sit spikes of about 100 ns to 1 us at each chopping edge,
which grow with the signal (about 13 mV deep at +2 mV input) because CH2 must move the feedback
charge at every edge. The model's spectra at zero input and at +-2 mV are in
[model_ripple.md](model_ripple.md). The model's edge spikes are smaller than the transistors'
(10.2 against 15.6 mVpp whole ripple at tt), so its spectrum above the third harmonic reads low.

![ripple spectrum](model_ripple.png)

## Area

| Cell | Area (um2) | Size (um) | Source |
|---|---|---|---|
| vouchop_stage1 | 4654.9 | 46.12 x 100.93 | drawn |
| vouchop_trimdac | 12168 | 151.76 x 80.18 | drawn |
| vouchop_chopper | 52.98 | 9.94 x 5.33 | drawn, seven used |
| vouchop_capnet | 16817 | | estimated |
| vouchop_stage2 | 20995 | | estimated |
| vouchop_bias | 11408 | | estimated |
| vouchop_rrl | 10172 | | estimated |
| vouchop_cmfb | 3129 | | estimated |
| vouchop_phases | 1141 | | estimated |
| vouchop_latch | 320 | | estimated |
| Whole amplifier, without the logic | about 81200 | | estimated |
| Calibration logic, routed (98 cells, 2010 um2 of them) | 11686 | 110.4 x 105.8 core | OpenROAD |

The drawn areas are the CELL.area_um2 figures of `signoff run signoff/vouchop_core.toml` in the
same CI run. The seven choppers (CH1 as one quad, CH2 as four, CH3 and the loop's CH4) use the
one drawn cell.
The other blocks are not drawn yet, and their areas are estimates from scripts/area_estimate.py:
each transistor and resistor footprint, times the ratio of drawn area to device footprint of the
three drawn cells (4.0), plus the MIM plates as they are.

![stage 1](layout_vouchop_stage1.png) ![trim DAC](layout_vouchop_trimdac.png) ![chopper](layout_vouchop_chopper.png)
