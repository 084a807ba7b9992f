vouchop OTA open-loop gain and trim steps, follower closed at DC through 1 TH, choppers held

* include
.include $ROOT/cells/vouchop_bias.spice
.include $ROOT/cells/vouchop_phases.spice
.include $ROOT/cells/vouchop_chopper.spice
.include $ROOT/cells/vouchop_capnet.spice
.include $ROOT/cells/vouchop_stage1.spice
.include $ROOT/cells/vouchop_trimdac.spice
.include $ROOT/cells/vouchop_stage2.spice
.include $ROOT/cells/vouchop_cmfb.spice
.include $ROOT/cells/vouchop_latch.spice
.include $ROOT/cells/vouchop_rrl.spice
.include $ROOT/cells/vouchop_amp.spice

* supplies and references
vdd vdd 0 {vdd}
vocm vocm 0 0.6
iib ib 0 5u

* logic pins: amplifying, choppers straight
vclk clk_chop 0 {vdd}
vcal cal 0 0
vbal bal 0 0
vstb strobe 0 0
* The code is one swept voltage decoded into the six bits, so that a DC sweep starts each code
* from its neighbour's solution. Between two codes the bits move linearly from one code's levels
* to the next, so the sweep walks there in small steps (doc/failures/ota_ac_convergence.md).
vcode code 0 32
.func tbit(n, d) {floor(n/d + 0.001) - 2*floor(n/(2*d) + 0.001)}
.func tcode(c, d) {tbit(floor(c + 1e-6), d) + (tbit(floor(c + 1e-6) + 1, d) - tbit(floor(c + 1e-6), d))*(c - floor(c + 1e-6))}
bt5 trim5 0 v={vdd}*tcode(v(code), 32)
bt4 trim4 0 v={vdd}*tcode(v(code), 16)
bt3 trim3 0 v={vdd}*tcode(v(code), 8)
bt2 trim2 0 v={vdd}*tcode(v(code), 4)
bt1 trim1 0 v={vdd}*tcode(v(code), 2)
bt0 trim0 0 v={vdd}*tcode(v(code), 1)
vth trimh 0 {vdd}
vrrl rrl 0 0
vip inp 0 0.35
vin inn 0 0.35

* follower at DC only
* The bench holds the input common mode at vocm and feeds back only the output difference.
efp fp 0 vol='v(vocm) - (v(outp) - v(outn))/2'
efn fn 0 vol='v(vocm) + (v(outp) - v(outn))/2'
lfp fp gp_ota 1T
lfn fn gn_ota 1T
vap ap 0 dc 0 ac 0.5
van an 0 dc 0 ac -0.5
cap ap gp_ota 1
can an gn_ota 1

* DUT
xdut inp inn outp outn vocm ib clk_chop cal bal strobe trim5 trim4 trim3 trim2 trim1 trim0 trimh rrl cmp pok
+ gp_net gp_ota gn_net gn_ota vdd 0 vouchop_amp
cloadp outp 0 2p
cloadn outn 0 2p

.control
set num_threads=1

* offset at every code, from code 0 (every unit on f1) to 63
* The step is taken between each pair of adjacent codes, since the MSB transition alone hides
* the others. Each half is swept outward from mid-scale, the balanced state, where the first
* operating point is easiest. Each sweep ends half a point past its last code so that rounding
* keeps that code.
* Twenty sweep points to a code. With ten, fast devices at -40 C and 1.26 V, a bit inverter's output
* crossed most of the supply in one point and the next point found no operating point at all
* (failure note "ota_ac sweep stopped with fast devices at -40 C").
dc vcode 32 -0.025 -0.05
let vlo = v(gp_ota) - v(gn_ota)
dc vcode 32 63.025 0.05
let vhi = v(gp_ota) - v(gn_ota)
* vlo[n k] is code 32-k and vhi[n k] is code 32+k; vlo stays with the first sweep's plot
let vlo = dc1.vlo
let n = 20
let lsb_max = 0
let lsb_min = 1
let k = 0
while k < 32
    let step = abs(vlo[n*k] - vlo[n*k+n])
    if step > lsb_max
        let lsb_max = step
    end
    if step < lsb_min
        let lsb_min = step
    end
    let k = k + 1
end
let k = 0
while k < 31
    let step = abs(vhi[n*k+n] - vhi[n*k])
    if step > lsb_max
        let lsb_max = step
    end
    if step < lsb_min
        let lsb_min = step
    end
    let k = k + 1
end
let lsb_mv = 1000*lsb_max
let lsb_min_mv = 1000*lsb_min
let range_low = abs(vlo[32*n] - vlo[0])
let range_high = abs(vhi[31*n] - vhi[0])
let range_mv = 1000*range_low
if range_high < range_low
    let range_mv = 1000*range_high
end
let vos_mid_mv = 1000*vhi[0]
echo "lsb_mv = $&lsb_mv"
echo "lsb_min_mv = $&lsb_min_mv"
echo "range_mv = $&range_mv"
echo "vos_mid_mv = $&vos_mid_mv"

* open-loop response at mid-scale (code 32, the source's own value)
ac dec 20 1 1g
let ad = db(v(outp) - v(outn))
meas ac gain_db find ad at=10
meas ac ugf_hz when ad=0
echo "gain_db = $&gain_db"
echo "ugf_hz = $&ugf_hz"
.endc
.end
