vouchop start-up from a supply ramp, then the closed-loop operating point

* include
.include $ROOT/cells/vouchop_amp.spice
.include $ROOT/cells/vouchop.spice

* supply ramp with the logic pins in reset
* cal and trim5 follow the supply as the logic's reset state does, cal falls at 30 us and trimh rises
* with it.
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vcal cal 0 dc 0 pwl(0 0 10u {vdd} 30u {vdd} 30.005u 0)
vt5 trim5 0 dc {vdd} pwl(0 0 10u {vdd})
vt4 trim4 0 0
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
vth trimh 0 dc {vdd} pwl(0 0 30u 0 30.005u {vdd})
vrrl rrl 0 dc {vdd} pwl(0 0 10u {vdd})
vbal bal 0 0
vstb strobe 0 0

* references, bias and clock through real source impedances
vocm vocmx 0 dc 0.6 pwl(0 0 10u 0.6)
rocm vocmx vocm 100
iib ib 0 dc 5u pwl(0 0 10u 5u)
vclk clkx 0 dc {vdd} pulse(0 {vdd} 10u 5n 5n 9.995u 20u)
rclk clkx clk_chop 100

* input at 350 mV through 1 kOhm
vip sp 0 0.35
vin sn 0 0.35
rsp sp inp 1k
rsn sn inn 1k

* DUT
xdut inp inn outp outn vocm ib clk_chop cal bal strobe trim5 trim4 trim3 trim2 trim1 trim0 trimh rrl cmp pok vdd 0 vouchop
cloadp outp 0 2p
cloadn outn 0 2p

.control
set num_threads=1
save outp outn vdd#branch xdut.gp xdut.gn

* start-up from every node at 0 V, two chopping periods after cal falls
tran 20n 70u 0 50n uic
let outcm = (v(outp) + v(outn))/2
meas tran outcm_avg avg outcm from=50u to=70u
meas tran idd_avg avg vdd#branch from=50u to=70u
let out_cm_mv = 1000*outcm_avg
let idd_ua = -1e6*idd_avg
echo "out_cm_mv = $&out_cm_mv"
echo "idd_ua = $&idd_ua"

* steady state through the pseudo-resistors
op
let input_cm_error_mv = 1000*((v(xdut.gp) + v(xdut.gn))/2 - 0.6)
echo "input_cm_error_mv = $&input_cm_error_mv"
.endc
.end
