# The integrator level fell too low fast and hot

Cint's common-mode level first came from a replica of a Gm4 device over a narrow device in
triode, which follows the NMOS thresholds. At tt it sat near 0.39 V, but the loop bench at ff_hot
left 3.38 mVpp of square wave 15 periods after the release, and read a range of 0.74 mV. Both
signs settled to about a fifth of their starting square wave, so the loop gain had fallen to
about 5: with the level near 0.24 V the NMOS cascodes below Cint, whose sources sit about
0.15 V up, had lost their V_DS and with it their output resistance.

Fix: the level comes from a long NMOS diode under a long PMOS diode, near the middle of the
supply at every corner, which leaves the cascodes 0.3 V or more and still keeps the Gm4 tails in
saturation slow and cold.
