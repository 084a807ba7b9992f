vouchop common-mode loop, 50 mV step on vocm, choppers held

* include
.include $ROOT/cells/vouchop_amp.spice
.include $ROOT/cells/vouchop.spice

* supplies and references
vdd vdd 0 {vdd}
vocm vocmx 0 pwl(0 0.6 2u 0.6 2.005u 0.65)
rocm vocmx vocm 100
iib ib 0 5u

* logic pins: amplifying, choppers straight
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

* input at 350 mV through 1 kOhm
vip sp 0 0.35
vin sn 0 0.35
rsp sp inp 1k
rsn sn inn 1k

* DUT
xdut inp inn outp outn vocm ib clk_chop cal bal strobe trim5 trim4 trim3 trim2 trim1 trim0 trimh rrl cmp pok vdd 0 vouchop
cloadp outp 0 2p
cloadn outn 0 2p

* starting point for the operating point, the OTA inputs near their own level
* Without it the operating point at ss_cold leaves gp and gn near 0.36 V and the pseudo-resistors'
* gate still falling through the run.
.nodeset v(xdut.gp)=0.59 v(xdut.gn)=0.59

.control
set num_threads=1
save outp outn
tran 2n 8u 0 10n
let outcm = (v(outp) + v(outn))/2
meas tran cm0 avg outcm from=1u to=2u
meas tran cmpeak max outcm from=2u to=8u
meas tran cm1 avg outcm from=7u to=8u
let overshoot_pct = 100*(cmpeak - cm1)/(cm1 - cm0)
let settled_mv = 1000*(cm1 - cm0)
echo "cm_step_mv = $&settled_mv"
echo "overshoot_pct = $&overshoot_pct"
.endc
.end
