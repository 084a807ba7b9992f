# The loop settled at a twelfth of its residual

The first ripple-reduction loop had Cint on d1 and d2, at CH4's outputs, with Gm3's drains at
s1 and s2 on the other side of CH4. From a placed residual of -0.3 mV (about -0.55 mV with the
part's own) the square wave fell from 18.6 mVpp to 1.47 mVpp and stayed there, and from +0.3 mV
it fell from 1.55 to 0.14 mVpp: a loop gain near 12 where the budget needs more than 60.

The cause is CH4 itself. It swaps s1 and s2 between d1 and d2 twice a period, so whatever
capacitance sits on s1 and s2 (Gm3's drains, the common-mode sense gates, CH4's junctions, about
50 fF by estimate) carries C·V_int across Cint at every swap. That is a switched-capacitor resistor of about
4·C·f_chop, some 10 nS, across a 3 pF integrator that needs a leak time constant a hundred
times tau. An earlier version without cascodes had the same fault through Gm3's output
conductance and settled at a loop gain of about 2.

Fix: CH4 now sits between Gm3's drains and the sources of two NMOS cascodes, and Cint hangs on
the cascode drains with cascoded PMOS loads. The swapped nodes are low-impedance cascode
sources whose difference is only the signal current over g_m, so they carry almost no charge
across. With the fix, the loop bench at tt leaves 0.243 mVpp and 0.044 mVpp from the two signs 15
periods after the release, which still points to a loop gain near 70: the rrl_ripple row is met
with little margin, and the rest of the leak is not yet found.
