# The open sense ties drained the sense capacitors at ff_hot

With the ties closing at both chopping edges, the loop bench read a time constant of 22.4 us at
tt and 32.9 us at ss_cold but 58.3 us at ff_hot, and its square wave at ff_hot was still falling
15 periods after the release. The ties were NMOS switches to ground with the Gm3 gates at ground
too. An open tie then sits at V_GS = 0 with almost no V_DS, where it conducts like a resistor of
U_T over its leakage current, and at 85 C on fast devices that drains the 0.25 pF sense
capacitors during the half period, so Gm3 sees less of each step than it should.

Fix: the ties take the Gm3 gates to a level of their own, an NMOS diode near 0.15 V, so that an
open tie has that much reverse V_GS. The ties were made wide enough to settle the gates within
the dead time. The loop bench then read 18.2 us at ff_hot, with tt and ss_cold unchanged
(22.4 and 32.9 us), and the spread that was left came from Gm3's current (rrl_tau_spread.md).

A block bench of the loop cell alone that placed its square wave at the outputs with the
transitions inside the dead time read almost no sense gain with the new ties, because closed
ties absorb whatever the outputs do there. A bench of the loop must move the outputs after the
ties open, as the amplifier does.
