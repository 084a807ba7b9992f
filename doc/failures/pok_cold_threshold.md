# pok stayed low at 5 uA when cold

The bias detector compares a quarter copy of ib, about 1.25 uA, with a pull-down NMOS whose gate
is at vdd. With the pull-down 0.15/20 um its current was about 1.0 uA at tt and rose with the
supply, with cold and with fast devices until it beat the copy. The pok bench (bias block alone,
schematic) put the threshold between 2.61 uA (ss, 1.14 V, 85 C) and 6.59 uA (ff, 1.26 V, -40 C),
and up to 6.09 uA on the ten seeds at tt, 1.26 V, -40 C. At 5 uA pok stayed low at 1.26 V and
-40 C at every corner and at 1.14 V and -40 C with fast devices, so the logic stayed in reset and
the trim bench at ff, 1.26 V, -40 C never saw ready.

The sign-off corners hid it, since they hold the pull-down at its weakest (slow devices at
1.14 V, fast devices at 85 C), and no bench read pok at the other crossings.

The pull-down is now 40 um long, as two 0.15/20 um devices in series, which halves its current.
A single 40 um device did the same for pok, but in the CI run of 7fd44c9 the chip bench lost its
operating point at ss_cold: ngspice's gmin and source stepping failed at every pass between the
analog solution and the co-simulated logic, each pass fell back to a transient operating point,
and the run stopped after too many passes. The faulted loop bench of short_chopper also fell back
there, to a state without a high-pass crossing. With the two devices in series the faulted loop
bench converges by gmin stepping again, and the chip bench at ss_cold after one transient
fallback (signoff sim of each at ss_cold). The operating point of the whole part at ss_cold is
fragile with either pull-down: with the 20 um one as well, three of seven seeds of the trim bench
there fell back to a transient operating point.

The spread of 2.7 times over process, supply and temperature stays, so the threshold now runs
from 1.29 to 3.53 uA over the twelve crossings of tt, ss and ff with 1.14 and 1.26 V and -40 and
85 C, ten seeds at each (signoff sim of the pok bench with --at temp=-40,85 --at vdd=1.14,1.26
--samples 10). At 5 uA pok is high at all of them, and with ib open it stays low.
