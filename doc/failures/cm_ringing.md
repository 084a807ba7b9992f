# The common-mode loop rang after the CMFB gain was raised

After the CMFB change that tripled its gain, the cm_step bench showed 120 % overshoot at tt.

The common-mode loop crossing had moved to about 13 MHz with Cc = 4 pF, onto the output pole and
onto the poles of the 4 um CMFB mirrors.

Cc is now 12 pF a side and the CMFB's PMOS mirrors are 2 um long. The overshoot is 8.3 % at tt.
The differential loop crossing moved to 174 kHz with 96 deg of margin.
