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

## At the crossings

With this cell, `make crossings` reads 55.0 and 59.5 us with slow devices at 85 C and 1.14 V
(53.0 and 57.2 us at 1.26 V), and 25.2 and 29.3 us with fast devices at -40 C and 1.14 V (23.8
and 27.6 us at 1.26 V). The first figure of each pair is the release and the second the change
to -0.3 mV. The supply moves tau by about 5 % only, so the low supply is not the cause any more.
The crossings span a ratio near 2.5 against the window's 1.78, so no single scaling of Cint,
Gm3 or Gm4 can bring both ends in.

To find the cause we ran the loop bench's circuit (the schematic of every block, no extraction)
directly in ngspice at both ends, 100 us long, and averaged each device's operating point over
90 to 100 us, with the loop released. Figures are per device.

| Quantity | Slow, 85 C, 1.14 V | Fast, -40 C, 1.26 V | Slow over fast |
|---|---|---|---|
| g_m1 (one input device) | 218 uS | 328 uS | 0.67 |
| Gm3, g_m of one pair device at 27 nA | 0.635 uS | 0.904 uS | 0.70 |
| Gm4 tail current | 148 nA | 177 nA | 0.83 |
| g_m of one Gm4 input device | 3.05 uS | 5.39 uS | 0.57 |
| Gm4 with the 0.6 MOhm (1/(2/g_m + R)) | 0.75 uS | 1.09 uS | 0.69 |
| Cint (cap_cmim wcs against bcs) | | | 1.22 |

Gm3 follows g_m1 to within 5 %, because both run at fixed shares of ib in weak inversion. Gm4
does not. Its tail comes from vbt, which already falls with g_m1, and its own g_m then falls
with the thermal voltage as well, so Gm4 halves where g_m1 falls by a third. The 0.6 MOhm only
takes out part of that, and rppd's own corner (wcs with ss) pulls the same way. Together with
Cint's corner this predicts a ratio of about 1.6 in the continuous-time constant, and the
release, sampled once per period, stretches it further in the fitted figure.

A fix must make Gm3 times Gm4 follow g_m1 times Cint. Gm4's tail from a fixed share of ib (vbn)
with twice the degeneration gains only about 12 % by the same arithmetic, which is not enough,
so it was not run. The candidates are a Gm4 whose gain is set by a capacitor ratio (a switched
capacitor in place of the 0.6 MOhm, too large at 50 kHz) or a charge-transfer integrator that
moves the sense capacitors' charge into Cint once a period, so that the loop's gain per period
is a ratio of MIM capacitors. Neither has been tried yet.
