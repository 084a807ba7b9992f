# With mismatch the loop settled to a square wave set by its boost amplifiers

After every current of Gm3 into Cint was chopped, the loop bench read 0.024 mVpp at tt without
mismatch, but the chip bench's seeds still settled to square waves of their own, 0.446 mVpp on
seed 4. The loop bench with seeds (`signoff sim signoff/vouchop.toml rrl --corner tt --samples 4
-j 2`) showed the same floor, so the cause lies in the loop cell's DC path and not in the
amplifier's edges at ±2 mV.

| run | square_mvpp | settled_plus_mvpp | settled_minus_mvpp | own_residual_mv |
|---|---|---|---|---|
| nominal | 0.024 | 0.002 | -0.001 | -0.26 |
| seed 1 | 0.059 | -0.064 | -0.039 | 0.56 |
| seed 2 | 23.3 | 23.0 | 3.33 | 1.81 |
| seed 3 | 0.388 | 0.028 | 0.080 | 0.71 |
| seed 4 | 0.450 | 0.450 | 0.449 | -0.76 |

Seed 4 holds 0.45 mVpp from both residuals, as the chip bench does (0.446), so the two benches
draw the same mismatch there. Seed 2 is beyond the loop's range, because the loop bench holds the
trim code at mid-scale and that part's own residual is 1.8 mV.

## Finding the device

ngspice draws mismatch instance by instance in netlist order, and the loop cell is the last
block in the amplifier. An instance given mm_ok=0 takes no draw, so turning the mismatch off for
every loop-cell device after a given one leaves all the other draws of seed 4 as they were. The
seed-4 deck was run to 360 us that way, and the square wave was read in the last period before
the residual changes (about 0.45 mVpp with every device drawn).

| mismatch kept on | square wave at 340 us (mVpp) |
|---|---|
| every device of the cell | 0.450 |
| no device of the cell | -0.008 |
| sense capacitors, ties, tie level, reference, Gm3 pair and sinks | -0.004 |
| the same and the two NMOS cascodes | -0.005 |
| the same and the boost devices xg3ra, xg3rb | 0.285 |
| the same and the boost sources xg3qa, xg3qb and the compensation | 0.458 |
| the same and the loads, their chopper and cascodes, vref and the common-mode loop | 0.446 |

The boost amplifiers sit after CH4 and set d1 and d2 to their own V_GS. With xg3ra and xg3rb
drawn, d1 - d2 was -4.36 mV. Each sink is connected to d1 for one half period and to d2 for the
other, so its g_ds turns that difference into a current into d1 that is the same in both halves
and reaches Cint unchopped. At the operating point the sinks have 18.8 nS of g_ds each (64 nA
with 0.28 V across them, just above their saturation voltage) and the Gm3 pair 1.2 nS, so 4.4 mV
gives about 90 pA, the current that the floor needed. The boost sources add as much again
because their current mismatch moves the boost devices' V_GS about as much as the boost
devices' own thresholds do. The loads, vref and the common-mode loop added nothing. The hand
estimate of a few pA had assumed a much smaller g_ds for the sinks.

## Fix

The two boost amplifiers are chopped in step with CH4. Eight small NMOS switches on phs and phx
connect boost amplifier A to d1 and rg1 during phs and to d2 and rg2 during phx, and boost
amplifier B the other way. The boost loop settles within about half a microsecond, so each side
takes the set point of the amplifier connected to it, d1 - d2 becomes a square wave in step with
CH4, and the sinks' current from it cancels over the period. The switches are listed last in
the cell, so the other devices keep their draws and seed 4 compares directly.

The seed-4 deck to 360 us with the switches read -0.022 mVpp in the last period, still falling,
with d1 - d2 at 0.03 mV on average. The loop bench with the fixed cell
(`signoff sim signoff/vouchop.toml rrl --corner CORNER --samples 0 -j 1`) then read:

| corner | square_mvpp | tau_us | loop_gain |
|---|---|---|---|
| tt | 0.027 | 38.6, 43.5 | 2014 |
| ss_cold | 0.019 | 36.4, 41.3 | 2017 |
| ff_hot | 0.115 | 49.9, 53.8 | 1134 |

At tt the time constants are the same as without the switches (38.5 and 43.5 us). The cell
without them was not run at ss_cold or ff_hot here. With seeds (`--samples 4 -j 2` at tt):

| run | settled_plus_mvpp | settled_minus_mvpp | square_mvpp |
|---|---|---|---|
| seed 1 | 0.024 | 0.026 | 0.065 |
| seed 2 | 23.0 | 3.33 | 23.3 |
| seed 3 | 0.031 | 0.002 | 0.327 |
| seed 4 | -0.018 | -0.038 | 0.091 |

Seed 4's floor has gone. Seed 3 still reads 0.327 mVpp in the fifteenth period because it starts
from 33.6 mVpp untrimmed and is still settling there (its settled values are below 0.04 mVpp).
Seed 2 is still beyond the loop's range on this bench.

The chip bench's deck for seed 4 at tt, written as signoff writes it (seed-4 header, the fixed
cell, ngspice run directly and read by `python3 scripts/measure/measure.py chip chip.txt --flip 340e-6`),
read a signed square wave of -0.141, -0.079, -0.044, -0.026 and -0.016 mVpp over the five
periods before the flip, against 0.446 mVpp before the fix, so the loop now settles toward zero.
square_mvpp was 0.283 mVpp, set by the window after the flip, where the square wave was still
falling (0.696 mVpp in the first period, 0.048 mVpp in the fifth before the end). The chip bench
was not rerun on the other nine seeds.

## The switches on the cascode gates

The cascode gates sit near 0.65 V at ss_cold, where an NMOS switch with 1.14 V on its gate
barely conducts. In the first CI run with the boost chopper the loop bench and the model bench
found no operating point at ss_cold (every gmin and source step failed and hp_hz found
nothing), and chip_range at ss_cold did not get past its operating point in 30 minutes, because
the cascode gates were held only by their capacitors. The four switches on the cascode gates are
now PMOS, each on while the other phase is low. The loop bench then read 97.5 deg and 10.1 Hz at
ss_cold, the rrl bench 0.022 mVpp, 36.5 and 41.3 us and a loop gain of 2017 there, and
chip_range at ss_cold ran through once its loop-cell nodes were given starting values near the
chip bench's operating point.
