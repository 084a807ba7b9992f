vouchop loop gain with the capacitive network, choppers held straight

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

* logic pins: amplifying, choppers straight, code at mid-scale
vclk clk_chop 0 {vdd}
vcal cal 0 0
vbal bal 0 0
vstb strobe 0 0
vt5 trim5 0 {vdd}
vt4 trim4 0 0
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
vth trimh 0 {vdd}
vrrl rrl 0 0

* input, 350 mV common mode through 1 kOhm, AC in the closed-loop run
vip sp 0 dc 0.35 ac 0
vin sn 0 dc 0.35 ac 0
rsp sp inp 1k
rsn sn inn 1k

* loop broken at the OTA input joints
* The capnet side drives the gates through 8.5 pF against about 0.1 pF, so voltage injection here reads the loop gain to about 1 %.
vjp gp_ota gp_net dc 0 ac 0.5
vjn gn_net gn_ota dc 0 ac 0.5

* DUT
xdut inp inn outp outn vocm ib clk_chop cal bal strobe trim5 trim4 trim3 trim2 trim1 trim0 trimh rrl cmp pok
+ gp_net gp_ota gn_net gn_ota vdd 0 vouchop_amp
cloadp outp 0 2p
cloadn outn 0 2p


.control
set num_threads=1
save outp outn gp_net gn_net gp_ota gn_ota
op

* loop gain, phase continuous from 1 kHz
* cph starts from the principal phase at 1 kHz, where the dominant pole already holds a negative
* loop near -90 deg, and follows it without jumps up to the crossing. No branch is picked by hand,
* since a loop can sit on either side of -90 deg there.
ac dec 20 1k 100meg
let vf = v(gp_ota) - v(gn_ota)
let vr = v(gp_net) - v(gn_net)
let tl = -vr/vf
let ph = cph(tl)
let tdb = db(tl)
meas ac fc when tdb=0 fall=1
let phc = 1e9
meas ac phc find ph when tdb=0 fall=1
let pm = 180 + phc*180/pi
meas ac tmag10k find tdb at=10k
let vo = v(outp) - v(outn)
let bmag = abs(vr/vo)
meas ac beta find bmag at=10k

* margin only between 0 and 180 deg
* Anything else prints as a failed measure: a positive loop reads 180 deg off, and a crossing
* that was not found leaves phc at 1e9, since a failed meas keeps the old value.
set pm_text = failed
if pm > 0 & pm < 180
  set pm_text = "$&pm"
end
echo "loop_gain_db = $&tmag10k"
echo "crossing_hz = $&fc"
echo "pm_deg = $pm_text"
echo "beta = $&beta"

* closed-loop response with the joints at zero
alter vjp acmag=0
alter vjn acmag=0
alter vip acmag=0.5
alter vin acmag=-0.5
ac dec 20 1 1meg
let hcl = abs(v(outp) - v(outn))
meas ac gain_held_vv find hcl at=10k
let hlow = gain_held_vv/sqrt(2)
meas ac hp_hz when hcl=hlow rise=1
echo "gain_held_vv = $&gain_held_vv"
echo "hp_hz = $&hp_hz"
.endc
.end
