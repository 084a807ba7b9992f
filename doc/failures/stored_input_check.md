# The stored-input check read the edge spikes

The check for an input stored on Cin (design review DR3) was first built as the review put it:
the whole ripple after ready with +2 mV held through calibration, against the whole ripple of the
same part calibrated with no input. At tt that read 15.6 mVpp against 3.9 mVpp, 11.7 mVpp apart
against a 2 mVpp limit, so it looked as if the input short had failed.

It had not. The settled halves of each chopping period showed the same 50 kHz square wave in both
runs (about 2.9 mVpp, the residual offset times 2/beta), where a stored input would add 64 mVpp.
The difference was in the spikes at each chopping edge, about 13 mV deep at +2 mV, which scale
with the signal because CH2 moves the feedback charge at every edge.

The chip_stored bench now judges the square wave alone: the mean of the settled part of each
half period (after its first quarter) in one phase against the other. Its whole ripple is still
printed.
