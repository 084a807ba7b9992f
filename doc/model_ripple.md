<!-- made by scripts/model/model_ripple.py (make ripple) -->

Model runs with the model's tt defaults, an untrimmed offset of 1 mV, the chip bench's clocks and calibration, rrl low, and the input held from before enable. Each spectrum is the FFT of outp - outn over 50 whole chopping periods from the first rising clk_chop edge after 140 us.

The square-wave column is the 50 kHz line that a residual offset alone would give, 4/pi times the residual over beta. Amplitudes are peak values. model_ripple.png plots the lines at the chopping harmonics from the same runs.

| Input (mV) | Code | Residual offset (uV) | Square wave at 50 kHz (mV) | Mean (mV) | Peak to peak (mV) | 50 kHz (mV) | 150 kHz (mV) | 250 kHz (mV) | Largest line above 1 MHz (mV) |
|---|---|---|---|---|---|---|---|---|---|
| +0 | 34 | 147.0 | 3.190 | 0.001 | 4.971 | 2.863 | 0.746 | 0.335 | 0.0205 |
| +2 | 34 | 147.0 | 3.190 | 31.825 | 10.806 | 2.854 | 0.744 | 0.334 | 0.0589 |
| -2 | 34 | 147.0 | 3.190 | -31.823 | 10.830 | 2.872 | 0.749 | 0.336 | 0.0588 |
