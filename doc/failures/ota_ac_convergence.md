# ota_ac lost two codes at ss_cold

With the g_m-following trim reference in the bias block, ota_ac's 64 separate .op runs failed to
converge at two codes at ss_cold ("Transient op failed, timestep too small"), and a second try
hung in the transient operating point. Each code alone converged in seconds. A `reset` before
each .op did not help. Every .op starts from zero, and gmin stepping through the replica loop
found no path at those codes.

The code is now one swept voltage decoded into the six bits by behavioural sources, and ota_ac
runs a DC sweep over it, so each code starts from its neighbour's solution. All 64 codes then
converge at ss_cold in about two and a half minutes. The circuit is unchanged; no nodeset was
added.
