<!-- made by scripts/model/model_rrl_drift.py (make rrl_drift) -->

Each part of the drift record (trimmed at 27 C by the transistors, its code held) is given the offset that the servo read there at -40 C, 27 C and 85 C, and the chip model runs it at that temperature with the parameters of the model bench at tt and the same temperature (make rrl_drift's script on signoff sim of the model bench at tt and at tt with temp=-40 and temp=85, core extracted). Each run starts at the release of cal, at code 100000 and with the model's offset set so that the part's offset remains, and the loop starts from its null one to two periods later. The square wave is taken as in the 200-seed record: settled is the largest of periods 16 to 19 after the first clk_chop rise after the release, and loop off is the mean of the first 3. The correction is Gm4's current at the end of the run, referred to the input.

| Seed | Code | Temperature (C) | Offset (mV) | Loop off (mVpp) | Loop on, settled (mVpp) | Correction (mV) |
|---|---|---|---|---|---|---|
| 1 | 33 | -40 | -0.082 | 2.752 | 0.001 | -0.081 |
| 1 | 33 | 27 | -0.091 | 3.031 | 0.002 | -0.090 |
| 1 | 33 | 85 | -0.104 | 3.415 | 0.006 | -0.103 |
| 2 | 25 | -40 | 0.036 | 1.231 | 0.001 | 0.036 |
| 2 | 25 | 27 | 0.053 | 1.785 | 0.001 | 0.053 |
| 2 | 25 | 85 | 0.076 | 2.516 | 0.004 | 0.076 |
| 3 | 23 | -40 | -0.203 | 6.837 | 0.003 | -0.201 |
| 3 | 23 | 27 | -0.057 | 1.894 | 0.001 | -0.056 |
| 3 | 23 | 85 | 0.072 | 2.384 | 0.004 | 0.072 |
| 4 | 27 | -40 | -0.264 | 8.897 | 0.004 | -0.261 |
| 4 | 27 | 27 | -0.207 | 6.911 | 0.004 | -0.205 |
| 4 | 27 | 85 | -0.163 | 5.359 | 0.010 | -0.162 |
| 5 | 20 | -40 | -0.274 | 9.234 | 0.004 | -0.271 |
| 5 | 20 | 27 | -0.063 | 2.095 | 0.001 | -0.062 |
| 5 | 20 | 85 | 0.135 | 4.459 | 0.008 | 0.134 |
| 6 | 30 | -40 | -0.048 | 1.605 | 0.001 | -0.047 |
| 6 | 30 | 27 | -0.030 | 0.991 | 0.001 | -0.029 |
| 6 | 30 | 85 | -0.016 | 0.516 | 0.001 | -0.016 |
| 7 | 37 | -40 | 0.075 | 2.548 | 0.001 | 0.075 |
| 7 | 37 | 27 | 0.004 | 0.146 | 0.000 | 0.004 |
| 7 | 37 | 85 | -0.057 | 1.866 | 0.003 | -0.056 |
| 8 | 26 | -40 | -0.077 | 2.584 | 0.001 | -0.076 |
| 8 | 26 | 27 | -0.018 | 0.590 | 0.000 | -0.018 |
| 8 | 26 | 85 | 0.035 | 1.165 | 0.002 | 0.035 |
| 9 | 34 | -40 | 0.165 | 5.586 | 0.002 | 0.164 |
| 9 | 34 | 27 | 0.077 | 2.588 | 0.002 | 0.077 |
| 9 | 34 | 85 | -0.007 | 0.219 | 0.000 | -0.007 |
| 10 | 28 | -40 | 0.063 | 2.143 | 0.001 | 0.063 |
| 10 | 28 | 27 | 0.067 | 2.253 | 0.001 | 0.067 |
| 10 | 28 | 85 | 0.071 | 2.351 | 0.004 | 0.071 |

With the loop on, 30 of 30 runs settle within 0.3 mVpp. The worst is 0.010 mVpp (seed 4 at 85 C). Gm4's full scale covers 1.44 mV at -40 C, 1.48 mV at 27 C, 1.55 mV at 85 C.
