# vouchop datasheet

vouchop amplifies a bridge sensor's differential output by 16 for a microcontroller's ADC. It
chops at 50 kHz, and it trims its own first-stage offset once after each enable with a 6-bit
current DAC driven by a successive-approximation search at 1 MHz.

Figures come from the schematic with estimated wire loads, in one run of
`signoff run signoff/vouchop.toml` (corners tt, ss_cold and ff_hot, 10 mismatch seeds at tt).
No layout exists yet, so no figure is from extraction and no area is given.

## Operating conditions

| Parameter | Value |
|---|---|
| Supply | 1.14 to 1.26 V |
| Temperature | -40 to 85 C |
| Input common mode | 350 mV, 1 kOhm source |
| Output common mode | vocm, 600 mV |
| Load | 2 pF on each output |
| Bias | 5 uA drawn out of ib |
| Clocks | clk_chop 50 kHz, calibration clock 1 MHz |

## Performance

| Parameter | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| Gain, choppers clocked (V/V) | 15.950 | 15.990 | 15.942 | 15.68 to 16.32 |
| OTA DC gain, choppers held (dB) | 83.9 | 85.3 | 83.0 | at least 66 |
| Loop phase margin (deg) | 95.7 | 98.4 | 93.4 | at least 55 |
| High-pass corner (Hz) | 24.6 | 9.2 | 66.2 | at most 100 |
| Common-mode overshoot (%) | 7.8 | 16.3 | 13.8 | at most 25 |
| Output common mode after start-up (mV) | 600.0 | 592.5 | 607.8 | 580 to 620 |
| OTA inputs against vocm, closed-loop .op (mV) | -13.2 | -23.9 | -0.7 | within 30 (plan) |
| Trim step at the input (mV) | 0.239 | 0.174 | 0.356 | at most 0.4 |
| Input noise at 50 kHz, .noise estimate (nV/rtHz) | 34.0 | 28.8 | 38.5 | at most 45 (stretch) |
| Supply current (uA) | 129.4 | 127.0 | 131.6 | at most 200 at tt |

The o1 window (ota_ac bench) keeps at least 140 mV above V_DSAT on the fold source and the PMOS
cascode at every corner. Below o1 the sink has 54 mV at ss_cold and the NMOS cascode 83 mV at
ff_hot, short of the 100 mV that the plan asks for.

## Offset and calibration

| Parameter | Value over 10 seeds at tt |
|---|---|
| Offset before trim | -2.30 to +4.23 mV |
| Offset after trim | -0.03 to +0.43 mV |
| Residual clocked offset | -14.3 to +5.7 uV |
| Cycles from enable to ready | 106 |
| Largest output difference at the end of a balance | 0.85 to 3.9 mV |

The search keeps a bit while outp is still above outn, so it stops on the last code that leaves
the offset positive. The offset after trim therefore lies mostly between zero and one step above
it, and a seed with a larger step error at its last decision can end above one step.

The noise figure is an estimate. ngspice has no periodic noise analysis, so it comes from .noise
with the choppers held, where the first stage's 1/f noise is still in band.
