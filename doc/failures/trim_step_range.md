# The trim step was read at one transition, and a fixed unit current could not hold both step and range

ota_ac read only the step from code 100000 to 011111, the smallest the DAC makes, because the
MSB unit ran short through a steering switch sized for one unit. Read at every code, the steps
reached 0.425 mV at ff_hot, over the 0.4 mV limit.

ota_ac now reads the offset at all 64 codes and prints the largest step, the smallest step and
the range from mid-scale. Each steering switch is sized with its unit, and a half unit stands
beside the least significant one.

With a unit current copied from ib the step follows 1/g_m1 and grows from ss_cold to ff_hot by
about 27 %, so the step at ff_hot and the range at ss_cold pull against each other. With the
untrimmed offset's sigma read from the trim bench's seeds at 2.4 mV, +-4 sigma asks for 9.7 mV of
range. Three unit lengths were tried (ota_ac, schematic):

| Unit length | Largest step, ff_hot | Range, ss_cold |
|---|---|---|
| 16 um | 0.425 mV | |
| 18 um | 0.390 mV | 8.92 mV |
| 20 um | 0.356 mV | 8.43 mV |

Fix: the unit current now follows g_m1. A quarter-size replica of the input pair carries a fixed
40 mV (ib/4 in 62 um of rppd) between its gates, and a PMOS mirror takes the difference of its
drain currents into the trim DAC's diode. The step is then 0.35 mV at every corner with a range
of about 10.7 mV. The pseudo-resistors' replica sink keeps its own copy of ib (vbr), so that the
feedback network's bias does not wait on the replica loop.
