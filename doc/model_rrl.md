<!-- made by scripts/model/model_rrl.py (make rrl200) -->

The chip model calibrated by rtl/vouchop_cal.sv at zero input over seeds 1 to 200 at each corner, with the parameters of that corner's model bench run (make rrl200's script on signoff sim of the model bench at each corner, core extracted). Each seed draws what the calibration record draws, and the offsets of Gm3 and Gm4 as well (sigma 1.8 mV at the outputs and 2.8 mV at the hold). The same part runs once with rrl high and once with rrl low. The square wave is the difference of the settled halves of each chopping period, counted from the first clk_chop rise after ready. The loop is released at the next rise, and the settled value is the largest of periods 16 to 19, 15 periods after the release and later. With the loop off, the mean of the first 5 periods is given. model_rrl.png plots the same runs.

| Corner | Seeds | Loop off, median (mVpp) | Loop off, worst (mVpp) | Loop off, within 0.3 mVpp | Loop on, settled median (mVpp) | Loop on, worst (mVpp) | Worst seed | Loop on, within 0.3 mVpp | Median ratio on/off |
|---|---|---|---|---|---|---|---|---|---|
| tt | 200 | 2.841 | 7.653 | 11 of 200 (5.5 %) | 0.002 | 0.005 | 110 | 200 of 200 (100.0 %) | 0.001 |
| ss_cold | 200 | 2.705 | 7.434 | 8 of 200 (4.0 %) | 0.002 | 0.005 | 173 | 200 of 200 (100.0 %) | 0.001 |
| ff_hot | 200 | 2.673 | 7.258 | 10 of 200 (5.0 %) | 0.010 | 0.030 | 173 | 200 of 200 (100.0 %) | 0.004 |
