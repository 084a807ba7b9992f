vouchop bias detector: pok against the current drawn out of ib, DC

* include
.include $ROOT/cells/vouchop_bias.spice

* supply and references
vdd vdd 0 {vdd}
vocm vocmx 0 0.6
rocm vocmx vocm 100
iib ib 0 0

* DUT, as instanced in vouchop_amp
xdut ib vocm vbn vcn vcp vbt vbr pok vdd 0 vouchop_bias

.control
set num_threads=1
save v(pok) v(vdd)

* ib from twice its nominal value down to open
* The sweep starts at 10.2 uA, since with ib open the pin's node floats and has no operating point
* of its own, and it ends a rounding error from 0 A, so pok with the pin open is read at 1 pA.
dc iib 10.2u 0 -20n
let pok_pct = 100*v(pok)/v(vdd)
let ib_ua = 1e6*"i-sweep"
meas dc pok_open_pct find pok_pct at=1p
meas dc pok_5ua_pct find pok_pct at=5u
meas dc pok_10ua_pct find pok_pct at=10u
meas dc threshold_ua find ib_ua when pok_pct=50 cross=1
.endc
.end
