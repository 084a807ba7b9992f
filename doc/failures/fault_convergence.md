# The planted Cfb swap crashed instead of failing at ss_cold

With the Cfb connections swapped, the loop bench at ss_cold stopped with "Transient op failed,
timestep too small". signoff counts a crash as no catch, so the fault went unreported although it
failed at tt and ff_hot.

The DC circuit is the same with the capacitors swapped, but gmin stepping took another path
through the new matrix and failed. ngspice then fell back to a transient operating point, which
diverged through the now positive loop.

The loop bench now gives .nodeset values near the typical operating point for every
high-impedance node. The fault then reads -85, -83 and -88 deg at tt, ss_cold and ff_hot, and the
design itself is unchanged at 95.7, 98.4 and 93.4 deg.

Later the nodesets themselves stopped the unfaulted circuit at ss_cold: after the o1 repair and
the g_m-following trim reference, their bias values were far from the solution, and gmin stepping
failed from them with both the old and the updated values. Without any nodeset both the circuit
and the swapped-Cfb fault converge at ss_cold (100.6 and -80.4 deg, loop bench), so the loop
bench now gives none.
