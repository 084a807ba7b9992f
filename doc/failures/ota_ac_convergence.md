# ota_ac lost codes to convergence

With the g_m-following trim reference in the bias block, ota_ac's 64 separate .op runs failed to
converge at two codes at ss_cold ("Transient op failed, timestep too small"), and a second try
hung in the transient operating point. Each code alone converged in seconds, and a `reset`
before each .op did not help: every .op starts from zero, and gmin stepping through the replica
loop found no path at those codes.

A DC sweep over one code voltage, decoded into the six bits, converged at every code at the
three corners. `make crossings` then showed two more failures of the same kind: the sweep's first
point, code 0 with every unit on one side, did not converge with fast devices at -40 C and
1.26 V, and a sweep from mid-scale stopped at code 22 at ff_hot, where the bits jumped 1.2 V on
the steering gates between two points.

Fix, in the bench only: each half of the code range is swept outward from mid-scale, the
balanced state, and between two codes the bits move linearly from one code's levels to the
next in ten sweep points, so that each point starts near its neighbour's solution. The offsets
are read at the whole codes. The circuit is unchanged and no nodeset was added. This converges
at ss_cold, tt and ff_hot. With fast devices at -40 C and 1.26 V the sweep still stopped
(`make crossings`), until it was given twenty points to a code (failure note "ota_ac sweep
stopped with fast devices at -40 C").
