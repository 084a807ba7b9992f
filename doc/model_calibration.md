<!-- made by scripts/model/model_calibration.py (make calibration200) -->

Calibration of the chip model by rtl/vouchop_cal.sv over seeds 1 to 200 at each corner, with the parameters of that corner's model bench run. Each seed draws the untrimmed offset (sigma 1.7 mV about the bench's mid-scale offset), the trim units (1.5 % each), the unit-current scale (8.7 %), the second stage's offset (4.4 mV) and the latch offset (4 mV). The offset after trim is the model's first-stage offset at the final code with the half unit moved across. model_calibration.png is the histogram of the same runs.

| Corner | Seeds | Before trim, sigma (mV) | After trim, mean (mV) | After trim, sigma (mV) | Worst after trim (mV) | Worst seed | Within 0.5 mV | Ready (cycles) |
|---|---|---|---|---|---|---|---|---|
| tt | 200 | 1.650 | 0.008 | 0.107 | 0.230 | 110 | 200 of 200 (100.0 %) | 106 |
| ss_cold | 200 | 1.650 | 0.013 | 0.102 | 0.258 | 14 | 200 of 200 (100.0 %) | 106 |
| ff_hot | 200 | 1.650 | 0.013 | 0.101 | 0.259 | 14 | 200 of 200 (100.0 %) | 106 |
