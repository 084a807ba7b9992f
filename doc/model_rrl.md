<!-- made by scripts/model_rrl.py (make rrl200) -->

The chip model calibrated by rtl/vouchop_cal.sv at zero input over seeds 1 to 200 at each corner, with the parameters of that corner's model bench run (signoff sim of the model bench at each corner). Each seed draws what the calibration record draws, and Gm3's offset as well (sigma 1.8 mV at the outputs). The same part runs once with rrl high and once with rrl low. The square wave is the difference of the settled halves of each chopping period, counted from the first clk_chop rise after ready. The loop is released at the next rise, and the settled value is the largest of periods 16 to 19, 15 periods after the release and later. With the loop off, the mean of the first 5 periods is given. model_rrl.png plots the same runs.

| Corner | Seeds | Loop off, median (mVpp) | Loop off, worst (mVpp) | Loop off, within 0.3 mVpp | Loop on, settled median (mVpp) | Loop on, worst (mVpp) | Worst seed | Loop on, within 0.3 mVpp | Median ratio on/off |
|---|---|---|---|---|---|---|---|---|---|
| tt | 200 | 2.895 | 7.621 | 12 of 200 (6.0 %) | 0.042 | 0.121 | 173 | 200 of 200 (100.0 %) | 0.015 |
| ss_cold | 200 | 2.638 | 8.626 | 13 of 200 (6.5 %) | 0.041 | 0.136 | 14 | 200 of 200 (100.0 %) | 0.015 |
| ff_hot | 200 | 2.595 | 8.400 | 13 of 200 (6.5 %) | 0.183 | 0.601 | 14 | 155 of 200 (77.5 %) | 0.070 |
