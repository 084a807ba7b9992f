<!-- made by scripts/model_rrl_drift.py (make rrl_drift) -->

Each part of the drift record (trimmed at 27 C by the transistors, its code held) is given the offset that the servo read there at -40 C, 27 C and 85 C, and the chip model runs it at that temperature with the parameters of the model bench at tt and the same temperature (signoff sim of the model bench at tt, and at tt with temp=-40 and temp=85). The model starts from the release of cal at code 100000, its own offset set so that the part's offset is left, and the loop starts from its null one period later. The square wave is taken as in the 200-seed record: settled is the largest of periods 16 to 19 after the first clk_chop rise after the release, and loop off is the mean of the first 3. The correction is Gm4's current at the end of the run, referred to the input.

| Seed | Code | Temperature (C) | Offset (mV) | Loop off (mVpp) | Loop on, settled (mVpp) | Correction (mV) |
|---|---|---|---|---|---|---|
| 1 | 33 | -40 | -0.082 | 2.749 | 0.136 | -0.077 |
| 1 | 33 | 27 | -0.091 | 3.027 | 0.210 | -0.084 |
| 1 | 33 | 85 | -0.104 | 3.412 | 0.401 | -0.091 |
| 2 | 25 | -40 | 0.036 | 1.229 | 0.061 | 0.034 |
| 2 | 25 | 27 | 0.053 | 1.782 | 0.123 | 0.049 |
| 2 | 25 | 85 | 0.076 | 2.513 | 0.295 | 0.067 |
| 3 | 23 | -40 | -0.203 | 6.828 | 0.342 | -0.190 |
| 3 | 23 | 27 | -0.057 | 1.891 | 0.131 | -0.052 |
| 3 | 23 | 85 | 0.072 | 2.381 | 0.279 | 0.064 |
| 4 | 27 | -40 | -0.264 | 8.884 | 0.450 | -0.247 |
| 4 | 27 | 27 | -0.207 | 6.901 | 0.485 | -0.191 |
| 4 | 27 | 85 | -0.163 | 5.354 | 0.632 | -0.143 |
| 5 | 20 | -40 | -0.274 | 9.221 | 0.468 | -0.256 |
| 5 | 20 | 27 | -0.063 | 2.092 | 0.145 | -0.058 |
| 5 | 20 | 85 | 0.135 | 4.455 | 0.525 | 0.119 |
| 6 | 30 | -40 | -0.048 | 1.603 | 0.079 | -0.045 |
| 6 | 30 | 27 | -0.030 | 0.990 | 0.069 | -0.027 |
| 6 | 30 | 85 | -0.016 | 0.515 | 0.061 | -0.014 |
| 7 | 37 | -40 | 0.075 | 2.544 | 0.126 | 0.071 |
| 7 | 37 | 27 | 0.004 | 0.146 | 0.010 | 0.004 |
| 7 | 37 | 85 | -0.057 | 1.865 | 0.219 | -0.050 |
| 8 | 26 | -40 | -0.077 | 2.580 | 0.128 | -0.072 |
| 8 | 26 | 27 | -0.018 | 0.589 | 0.041 | -0.016 |
| 8 | 26 | 85 | 0.035 | 1.164 | 0.136 | 0.031 |
| 9 | 34 | -40 | 0.165 | 5.578 | 0.278 | 0.155 |
| 9 | 34 | 27 | 0.077 | 2.584 | 0.179 | 0.071 |
| 9 | 34 | 85 | -0.007 | 0.219 | 0.026 | -0.006 |
| 10 | 28 | -40 | 0.063 | 2.139 | 0.106 | 0.060 |
| 10 | 28 | 27 | 0.067 | 2.250 | 0.156 | 0.062 |
| 10 | 28 | 85 | 0.071 | 2.348 | 0.275 | 0.063 |

With the loop on, 23 of 30 runs settle within 0.3 mVpp. The worst is 0.632 mVpp (seed 4 at 85 C). Gm4's full scale covers 1.09 mV at -40 C, 1.17 mV at 27 C, 1.23 mV at 85 C.
