# ota_ac sweep stopped with fast devices at -40 C

With fast devices at -40 C and 1.26 V, ota_ac gave no figure. Its log shows the first code sweep,
from mid-scale down, stopping at a code voltage of 27.4 ("Timestep too small", trouble with node
ib) after gmin stepping, source stepping and the transient operating point had all failed there.
The sweep up from mid-scale finished.

Between codes 28 and 27, bit 2 falls while bits 1 and 0 rise, and at 27.5 all three sit at half
the supply. Fast and cold, the bit inverters in the trim DAC have so much gain that their outputs
cross most of the supply in one sweep point of 126 mV (trimb2 was 0.03 V at 27.6, 0.79 V at 27.5
and 1.24 V at 27.4). ngspice starts each point from the one before, and from 27.5 it found no way
to 27.4. The circuit itself has a plain operating point there. A lone .op at 27.4 converged, and
a sweep that started at code 28 passed 27.4 without trouble.

Fix, in benches/ota_ac.sp: twenty sweep points to a code instead of ten, so that an inverter takes
several points to switch. The offsets are still read at the whole codes. No option, nodeset or
circuit change was made. Raising ngspice's itl2 to 400 with ten points also got through, but one
half of the sweep then took 4 min 15 s.

Runs with the fix (`signoff sim ... ota_ac --samples 0`):

| Case | Netlist | OTA gain | Largest trim step | Run |
|---|---|---|---|---|
| fast devices at -40 C, 1.26 V | drawn core extracted | 88.71 dB | 0.320 mV | 74 s |
| tt | schematic | 83.76 dB | 0.353 mV | 37 s |
| ss_cold | schematic | 85.14 dB | 0.357 mV | 48 s |
| ff_hot | schematic | 82.92 dB | 0.346 mV | 8 s |
| tt | drawn core extracted, vouchop_core.toml | 83.76 dB | 0.353 mV | 44 s |
| ss_cold | drawn core extracted, vouchop_core.toml | 85.14 dB | 0.357 mV | 85 s |
| ff_hot | drawn core extracted, vouchop_core.toml | 82.92 dB | 0.346 mV | 11 s |

In the rerun of `make crossings` (drawn core extracted), fast devices at -40 C read 86.83 and
88.71 dB with largest steps of 0.311 and 0.320 mV at 1.14 and 1.26 V. Slow devices at 85 C read
73.527 to 80.816 dB and 0.38677 to 0.39555 mV, where the ten-point sweep's table had the same gains
and 0.38677 to 0.39554 mV, so the finer sweep lands on the same operating points at the whole
codes. At the fast, cold crossing 42 of the 1262 sweep points still needed gmin stepping, so this
bench stays the one to watch when the OTA or the trim DAC changes.
