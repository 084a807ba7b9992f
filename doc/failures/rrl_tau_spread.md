# The loop's time constant spread over the corners

With the regulated cascodes and the ties at both edges (to a level above ground, rrl_tie_leak.md), the loop bench read a time constant of
22.4 us at tt, 32.9 us at ss_cold and 18.2 us at ff_hot, against 32 to 57 us. Gm3's current came from a
copy of the 5 uA diode through a 0.8 um wide NMOS and a 0.4 um wide PMOS, and that current was
25 nA a side at ss_cold, 41 nA at tt and 58 nA at ff_hot, where the design wanted a fixed share
of ib. Narrow devices against wide ones do not mirror alike over the corners.

Fix: the reference and Gm3's tail are long devices 2 um wide. Gm3 then carries 23 nA a side at
every corner and follows g_m1 over temperature, and the degeneration of Gm4 was set for the
window. The loop bench then read 54.6, 53.0 and 67.7 us at tt, ss_cold and ff_hot with 20 nA a
side and 0.75 MOhm, and 35.4, 33.4 and 46.5 us with 25 nA a side and 0.6 MOhm.
