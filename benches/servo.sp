vouchop servo check: the trim bench's offset servo against a known 2 mV shift at the gp input

* include
.include $ROOT/cells/vouchop_amp.spice

* supplies and references
vdd vdd 0 {vdd}
vocm vocmx 0 0.6
rocm vocmx vocm 100
iib ib 0 5u

* logic pins held in the reset state, as before en rises on the trim bench
vclk clk_chop 0 0
vcal cal 0 {vdd}
vbal bal 0 0
vstb strobe 0 0
vt5 trim5 0 {vdd}
vt4 trim4 0 0
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
vth trimh 0 0
vrrl rrl 0 0

* input at 350 mV through 1 kOhm
vip sp 0 0.35
vin sn 0 0.35
rsp sp inp 1k
rsn sn inn 1k

* servo in the joints, as on the trim bench
vson son 0 pwl(0 0 1u 0 1.01u 1)
bint 0 sint i = v(son)*18.8k*(v(outp) - v(outn))
cint sint 0 1
rint sint 0 1e12
bjp gp_ota gp_net v = -v(son)*(0.06*(v(outp) - v(outn)) + v(sint))/2
bjn gn_ota gn_net v = v(son)*(0.06*(v(outp) - v(outn)) + v(sint))/2
bvos vos 0 v = -((v(gp_ota) - v(gp_net)) - (v(gn_ota) - v(gn_net)))

* known shift between the servo and the OTA's gp input
vshift gp_dev gp_ota dc 0

* DUT
xdut inp inn outp outn vocm ib clk_chop cal bal strobe trim5 trim4 trim3 trim2 trim1 trim0 trimh rrl cmp pok
+ gp_net gp_dev gn_net gn_ota vdd 0 vouchop_amp
cloadp outp 0 2p
cloadn outn 0 2p

.control
set num_threads=1
save vos

* reading with no shift, then with +2 mV and -2 mV
* Each tran starts a new plot, so the readings are kept as variables.
tran 20n 25u 0 100n
meas tran base avg v(vos) from=20u to=25u
set base = $&base
alter vshift dc=2m
tran 20n 25u 0 100n
meas tran plus avg v(vos) from=20u to=25u
set plus = $&plus
alter vshift dc=-2m
tran 20n 25u 0 100n
meas tran minus avg v(vos) from=20u to=25u
let shift_plus_mv = 1000*($plus - $base)
let shift_minus_mv = 1000*(minus - $base)
echo "shift_plus_mv = $&shift_plus_mv"
echo "shift_minus_mv = $&shift_minus_mv"
.endc
.end
