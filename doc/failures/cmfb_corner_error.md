# Output common mode moved 95 mV over the corners

With a diode-loaded DDA CMFB and 5 uA cascode branches, the output common mode came out at 575,
623 and 670 mV at ss_cold, tt and ff_hot (open-loop scratch runs of the OTA, the same circuits as
ota_ac).

The cause was the sink current, the small difference of the fold current, the tail current and
the trim DAC current. The tail, copied at 0.2 V more V_DS than its diode, runs 11 % high at
ff_hot, which is 40 % of a 5 uA sink. A diode-loaded DDA can only supply that by moving the output
common mode by tens of mV.

We fixed it in three steps. The fold sources give 20 uA, so the sinks carry 8.7 uA. The current
mirrors are 4 um long. The sink diode carries 2 I(y) - I(x), which triples the CMFB's gain. The
spread is now 592 to 608 mV.
