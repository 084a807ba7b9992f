# Ten seeds spread the rising threshold over 84 mV

With its resistors in rhigh, the first reference spread vok's rising threshold from 1.044 to
1.128 V over ten seeds at tt (signoff sim of the supply bench, --samples 10), and vref from 0.383
to 0.414 V. An operating point of each seed put the cause in the tap ratios of R2. rhigh's sheet
mismatch is 5 % against 1.5 % for rppd, and a 0.4 % ratio error on a 0.68 V node is 3 to 4 mV at
the amplifier, against 82 mV of delta V_BE. The amplifier's own offset (up to 1.3 mV at the taps)
came next.

The reference resistors are now rppd (w = 0.5 um, 1 to 3.6 mm long), the amplifier pair is
20 x 10 um with 3 x 48 um loads, the comparator pair 8 x 8 um with 4 x 16 um loads, and the
mirror 4 x 20 um. The ten seeds have not been run again since, because ss_cold stops first.
