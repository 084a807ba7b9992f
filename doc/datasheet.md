# vouchop datasheet

vouchop amplifies a bridge sensor's differential output by 16 for a microcontroller's ADC. It
chops at 50 kHz, and it trims its own first-stage offset once after each enable with a 6-bit
current DAC driven by a successive-approximation search at 1 MHz.

Figures come from one whole CI run (`.ci/run` on a clean clone of commit 3f6b48c, 2026-12-25): its
`signoff run signoff/vouchop.toml` at the corners tt, ss_cold and ff_hot, with 10 mismatch seeds
at each corner for the calibration rows. The first stage, the chopper and the trim DAC are
simulated from their extracted layouts (devices and wire capacitance); the other blocks from
their schematics with estimated wire loads.

## Operating conditions

| Parameter | Value |
|---|---|
| Supply | 1.14 to 1.26 V |
| Temperature | -40 to 85 C |
| Input common mode | 350 mV, 1 kOhm source |
| Differential input range | +-12 mV (gain within 2 %, chip_range bench) |
| Output common mode | vocm, 600 mV |
| Load | 2 pF on each output |
| Bias | 5 uA drawn out of ib |
| Clocks | clk_chop 50 kHz, calibration clock 1 MHz |

## Performance

| Parameter | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| Gain, choppers clocked, 2 mV input (V/V) | 15.915 | 15.921 | 15.915 | 15.68 to 16.32 |
| Gain with +-12 mV input (V/V) | 15.921 | 15.927 | 15.922 | 15.68 to 16.32 (own row) |
| Gain after a supply ramp and a 100 us disable (V/V) | 15.915 | 15.921 | 15.915 | 15.68 to 16.32 (own row) |
| OTA DC gain, choppers held (dB) | 83.8 | 85.1 | 82.9 | at least 66 |
| Loop phase margin (deg) | 97.2 | 100.6 | 94.6 | at least 55 |
| High-pass corner (Hz) | 25.0 | 9.7 | 67.2 | at most 100 |
| Common-mode overshoot (%) | 4.3 | 14.9 | 0.6 | at most 25 |
| Output common mode after start-up (mV) | 600.7 | 593.8 | 608.3 | 580 to 620 |
| Trim step at the input, largest of 63 (mV) | 0.353 | 0.356 | 0.346 | at most 0.4 |
| Trim range from mid-scale (mV) | 10.81 | 10.72 | 10.67 | at least 4 sigma of the untrimmed offset |
| Input noise at 50 kHz, .noise estimate (nV/rtHz) | 33.6 | 28.5 | 38.0 | at most 45 (stretch) |
| Supply current (uA) | 146.8 | | | at most 200 at tt |
| Chopper switch at 0.5 V (kOhm) | 14.9 | 19.3 | 14.0 | at most 300 (own row) |
| Non-overlap of the chopper phases (ns) | 8.6 | 10.2 | 7.3 | at least 2 (own row) |

The supply current row is held at tt only. The trim range is ota_ac's range_mv, printed beside
the step. The o1 window (a run of `make headroom` on the same sources, schematic only) keeps at least 111 mV above V_DSAT on
the fold source, the PMOS cascode, the NMOS cascode and the sink at ss_cold, tt and ff_hot.
The crossings of process against temperature and supply are in doc/crossings.md.

## Area

| Cell | Area (um2) | Size (um) |
|---|---|---|
| vouchop_stage1 | 4654.9 | 46.12 x 100.93 |
| vouchop_trimdac | 12168 | 151.76 x 80.18 |
| vouchop_chopper | 52.98 | 9.94 x 5.33 |

The areas are the CELL.area_um2 figures of `signoff run signoff/vouchop_core.toml` in the same CI
run. Seven choppers (CH1, CH3 and the four quads of CH2) use the one drawn cell. The bias,
phases, feedback network, second stage, CMFB and latch are not drawn yet.

![stage 1](layout_vouchop_stage1.png) ![trim DAC](layout_vouchop_trimdac.png) ![chopper](layout_vouchop_chopper.png)

## Offset and calibration

| Parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| Offset before trim, 10 seeds (mV) | -3.70 to +1.88 | -3.73 to +1.85 | -3.66 to +1.92 |
| Offset after trim, 10 seeds (mV) | -0.215 to +0.083 | -0.224 to +0.213 | -0.102 to +0.212 |
| Cycles from enable to ready | 106 | 106 | 106 |
| Output difference at the end of a balance (mV) | 1.0 to 4.7 | 6.9 to 16.8 | 0.5 to 2.9 |
| Residual clocked offset, 10 seeds (uV) | -15.7 to +10.5 | | |

The search keeps a bit while outp is still above outn. A half unit sits on one side while cal is
high and moves to the other when cal falls, so the offset after trim is centred on zero within
half a step plus the step error. The trim unit current follows the input pair's g_m through a
quarter-size replica pair with 40 mV between its gates, which holds the step near 0.35 mV at
every corner.

The noise figure is an estimate. ngspice has no periodic noise analysis, so it comes from .noise
with the choppers held, where the first stage's 1/f noise is still in band.
