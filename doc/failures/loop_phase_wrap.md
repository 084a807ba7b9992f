# The loop bench read a wrapped phase as 458.6 deg of margin

`make crossings` printed a loop phase margin of 458.6 deg with fast devices at -40 C and 1.26 V,
and the row counted it as met. The loop was fine. The margin is 98.6 deg there.

The deck took the continuous phase that ngspice's cph gives from 1 kHz and then moved the whole
curve by 360 deg whenever its 1 kHz value lay outside +-90 deg, on the idea that a negative loop
starts near 0 deg. It does not. The loop gain is 48 dB at 1 kHz and falls at 20 dB a decade, so the
OTA's dominant pole lies far below 1 kHz and the phase there is already close to -90 deg. In this
run it was -92.1 deg, the deck added 360 deg, and the crossing at 251 kHz read -81.4 + 360 deg.
cph itself was continuous. Printed beside the plain phase over that run, it moved by at most
30 deg between points up to 79 MHz, far above the crossing.

Fix, in benches/loop.sp: the phase is cph's as it comes, from its principal value at 1 kHz, and no
branch is picked by hand. A margin is printed only if it lies between 0 and 180 deg. Anything else
prints `pm_deg = failed`, the way ngspice prints a failed measure, so the row fails with no value.
A loop of the wrong sign reads 180 deg away from a good one and lands outside that range. A
crossing that is not found leaves phc at a preset 1e9, since a failed meas keeps its old value.

Runs with the fix (`signoff sim signoff/vouchop.toml loop`, drawn core extracted, other blocks schematic):

| Case | Phase margin | Crossing |
|---|---|---|
| fast devices at -40 C, 1.26 V | 98.58 deg | 251 kHz |
| fast devices at -40 C, 1.14 V | 98.47 deg | 244 kHz |
| tt | 97.16 deg | 174 kHz |
| ss_cold | 100.59 deg | 190 kHz |
| ff_hot | 94.58 deg | 169 kHz |

tt, ss_cold and ff_hot read as before. With the chopper extracted in signoff/vouchop_core.toml the
tt run reads 97.16 deg too.

The failed cases were run on copies of the 1.26 V crossing deck. With the two Cfb uncrossed, as in
the swap_cfb fault, the phase at the crossing was +97.4 deg, a margin of 277 deg, and the deck
printed `pm_deg = failed`. With the AC run cut at 100 kHz, below the crossing, both measures at the
crossing failed and so did pm_deg. The swap_cfb patch run through `signoff sim` at tt left
loop_phase_margin failed for lack of a value, a failure and not an error, which is what that fault
needs to count as caught. The faults check itself was not run.
