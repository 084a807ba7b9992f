# The reference's start-up stops the ss_cold run

This one is open. At low currents both pnp of the bandgap are nearly off, a and b are both I times
R2, and the amplifier is content at any current. A start-up that let go once node a passed an NMOS
threshold left the reference there at ss_cold, at 44 % of its current with vref at 0.17 V. So the
start-up is held on by the current check, which passes at about 80 % (a lower 55 % let vref sit
below the tap near 0.6 V at tt, and vok rose there).

Near 0.66 V at ss_cold the starved reference cannot hold 80 % alone. The start-up pushes it past,
lets go, and it falls back, and the run stopped on a time step too small at the pnp xq1. A 0.2 pF
cap_cmim on the start-up's gate moved the stop to about 0.8 V. Resizing the compensation or the
vref filter by a few tens of percent passes or fails the same run, and 50 fF on a and b did not
help. The next step is a start-up with hysteresis of its own, released by the current check and
engaged again only well below it, and then the ten seeds at every corner.
