# High-pass corner spread over process

With the pseudo-resistors at 0.15/10 um and a replica of 64/2 um, the high-pass corner was 9.7 Hz
at ss_cold, 25 Hz at tt and 67 Hz at ff_hot, and `make crossings` found 180 Hz and 204 Hz with fast
devices at -40 C. A probe of the operating point (schematic, tt, ss_cold, ff_hot and ff at -40 C)
showed the replica current steady at 3.6 to 4.9 nA while each pseudo-resistor device went from
25 GOhm to 1.1 GOhm. The replica's current was right, but its fingers were 8 um wide against the
pseudo-resistors' 0.15 um, and the narrow devices' threshold moves differently with process, which
counts exponentially in weak inversion.

What was tried, each on the loop bench:

- A replica of 320/10 um, as long as the pseudo-resistors: 153 Hz and 173 Hz fast and cold.
- Pseudo-resistors of 1/2 um, eight in series, a replica of 105 fingers of the same device and a
  quarter of the replica current: 20 Hz at tt and 21 to 24 Hz fast and cold, but the ss_cold
  operating point no longer converged. Eight in series at 2 um with the old current failed there too.
- The same devices with their well at vocm instead of vdd, to take the junction leakage off the
  input nodes: at ff_hot the replica then sat at a V_GS of 1 mV, since an unbiased 1/1 um finger
  already leaks more than the 6 pA it is meant to carry, and the corner rose to 663 Hz.

The pseudo-resistors are now four 1/1 um devices in series and the replica 840 fingers of the same
device, with its well at vdd. The loop bench gives 14.5 Hz at ss_cold, 18.1 Hz at tt, 29.8 Hz at
ff_hot, 22.0 and 24.0 Hz fast and cold, and 8.1 and 6.3 Hz slow and hot. The wider devices bring
more junction leakage onto the OTA inputs, so at ff_hot the op bench reads them 59 mV above vocm
(1.5 mV before), against -21 mV at tt and -17 mV at ss_cold.

`make crossings` now meets every row at both crossings, and ota_ac, which stopped at its transient
operating point with fast devices at -40 C and 1.26 V, converges there too.

The model bench's short transistor run releases cal with the outputs saturated (no balance), and
Cfb then reconnects to outputs about 0.58 V apart. With four devices sharing that step, the
pseudo-resistors conduct less of it away, and at ff_hot the run shows a 50 kHz square wave of about
360 mVpp after release (about 70 mVpp before), which the chip bench, released by the logic after its
last trial, does not show. The model's gain still agrees with that run within 0.22 % (0.03 % before).

