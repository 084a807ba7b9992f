<!-- made by scripts/model_rrl_drift.py (make rrl_drift) -->

Each part of the drift record (trimmed at 27 C by the transistors, its code held) is given the offset that the servo read there at -40 C, 27 C and 85 C, and the chip model runs it at that temperature with the parameters of the model bench at tt and the same temperature (signoff sim of the model bench at tt, and at tt with temp=-40 and temp=85). Each run starts at the release of cal, at code 100000 and with the model's offset set so that the part's offset remains, and the loop starts from its null one to two periods later. The square wave is taken as in the 200-seed record: settled is the largest of periods 16 to 19 after the first clk_chop rise after the release, and loop off is the mean of the first 3. The correction is Gm4's current at the end of the run, referred to the input.

| Seed | Code | Temperature (C) | Offset (mV) | Loop off (mVpp) | Loop on, settled (mVpp) | Correction (mV) |
|---|---|---|---|---|---|---|
| 1 | 33 | -40 | -0.082 | 2.749 | 0.029 | -0.080 |
| 1 | 33 | 27 | -0.091 | 3.027 | 0.045 | -0.089 |
| 1 | 33 | 85 | -0.104 | 3.412 | 0.083 | -0.101 |
| 2 | 25 | -40 | 0.036 | 1.229 | 0.013 | 0.036 |
| 2 | 25 | 27 | 0.053 | 1.782 | 0.027 | 0.052 |
| 2 | 25 | 85 | 0.076 | 2.513 | 0.061 | 0.074 |
| 3 | 23 | -40 | -0.203 | 6.828 | 0.072 | -0.199 |
| 3 | 23 | 27 | -0.057 | 1.891 | 0.028 | -0.055 |
| 3 | 23 | 85 | 0.072 | 2.381 | 0.057 | 0.070 |
| 4 | 27 | -40 | -0.264 | 8.884 | 0.094 | -0.258 |
| 4 | 27 | 27 | -0.207 | 6.901 | 0.104 | -0.202 |
| 4 | 27 | 85 | -0.163 | 5.353 | 0.131 | -0.158 |
| 5 | 20 | -40 | -0.274 | 9.221 | 0.098 | -0.268 |
| 5 | 20 | 27 | -0.063 | 2.092 | 0.031 | -0.061 |
| 5 | 20 | 85 | 0.135 | 4.455 | 0.108 | 0.131 |
| 6 | 30 | -40 | -0.048 | 1.603 | 0.017 | -0.047 |
| 6 | 30 | 27 | -0.030 | 0.990 | 0.015 | -0.029 |
| 6 | 30 | 85 | -0.016 | 0.515 | 0.012 | -0.015 |
| 7 | 37 | -40 | 0.075 | 2.544 | 0.026 | 0.074 |
| 7 | 37 | 27 | 0.004 | 0.146 | 0.002 | 0.004 |
| 7 | 37 | 85 | -0.057 | 1.865 | 0.045 | -0.055 |
| 8 | 26 | -40 | -0.077 | 2.580 | 0.027 | -0.075 |
| 8 | 26 | 27 | -0.018 | 0.589 | 0.009 | -0.017 |
| 8 | 26 | 85 | 0.035 | 1.164 | 0.028 | 0.034 |
| 9 | 34 | -40 | 0.165 | 5.578 | 0.058 | 0.162 |
| 9 | 34 | 27 | 0.077 | 2.584 | 0.038 | 0.076 |
| 9 | 34 | 85 | -0.007 | 0.219 | 0.005 | -0.007 |
| 10 | 28 | -40 | 0.063 | 2.139 | 0.022 | 0.062 |
| 10 | 28 | 27 | 0.067 | 2.250 | 0.033 | 0.066 |
| 10 | 28 | 85 | 0.071 | 2.348 | 0.057 | 0.069 |

With the loop on, 30 of 30 runs settle within 0.3 mVpp. The worst is 0.131 mVpp (seed 4 at 85 C). Gm4's full scale covers 1.25 mV at -40 C, 1.34 mV at 27 C, 1.42 mV at 85 C.
