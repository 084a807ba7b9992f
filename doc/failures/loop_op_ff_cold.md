# Loop bench operating point with fast devices at -40 C and 1.14 V

In `make crossings` on the loop cell of 5c8e14a, the loop bench's .op failed with fast devices
at -40 C and 1.14 V. Dynamic gmin stepping, true gmin stepping, source stepping and the
transient operating point all failed, and the AC runs then stopped with a time step too small at
node ib. At 1.26 V the same crossing converged and read 94.6 deg and a high-pass corner of
210.9 Hz.

We tried two changes on the bench side only, each in a copy of the generated deck run directly in
ngspice at that crossing. Neither is committed.

| Change | Result |
|---|---|
| itl1=500, gminsteps=100, srcsteps=100 | every step failed as before |
| .nodeset on all 252 circuit nodes from the .op at 1.26 V, nodes above 0.63 V lowered by 0.12 V | the transient operating point converged, phase margin 95.1 deg, but gp and gn sat at 0.394 V instead of 0.599 V and the closed-loop gain was flat at 16.0 from 1 Hz, so the high-pass corner gave no crossing |

The OTA inputs are held at DC only through the 10 to 20 GOhm pseudo-resistors, against the input
pair's gate current and the tie switches' junction leakage. With a full nodeset at 0.6 V, Newton
still moved gp and gn to 0.394 V, so either that state is the circuit's own DC solution at this
crossing or it is the only one ngspice reaches. Where the pseudo-resistors' gates sit against gp
and gn in that state has not been looked at. A nodeset that yields such a state only hides the
failure, so the row stays unmeasured there.
