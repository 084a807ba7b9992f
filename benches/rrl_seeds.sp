vouchop rrl_seeds: the loop's square wave after an ideal trim of the part's own offset and a -0.3 mV residual

* include
.include $ROOT/cells/vouchop_amp.spice

* options
* More Newton iterations per time point, and a 10 ns print step below: with the defaults and
* 20 ns ngspice stopped with a time step too small on a chopping edge at ff_hot.
.option itl4=100

* supplies and references
vdd vdd 0 {vdd}
vocm vocmx 0 0.6
rocm vocmx vocm 100
iib ib 0 5u

* chopping clock
vclk clkx 0 pulse(0 {vdd} 10u 5n 5n 9.995u 20u)
rclk clkx clk_chop 100

* logic pins: calibration configuration until 21 us, then the code held at mid-scale
vcal calx 0 pwl(0 {vdd} 21u {vdd} 21.005u 0)
rcal calx cal 100
vbal bal 0 0
vstb strobe 0 0
vt5 t5x 0 {vdd}
rt5 t5x trim5 100
rt4 trim4 0 100
rt3 trim3 0 100
rt2 trim2 0 100
rt1 trim1 0 100
rt0 trim0 0 100
* trimh as after calibration from the start, so the servo nulls the configuration the loop runs in
vth thx 0 {vdd}
rth thx trimh 100
vrrl rrlx 0 {vdd}
rrrl rrlx rrl 100

* input at 350 mV through 1 kOhm
vip sp 0 0.35
vin sn 0 0.35
rsp sp inp 1k
rsn sn inn 1k

* servo in the joints, as on the trim bench, standing in for the trim
* It nulls the part's own first-stage offset while cal holds the OTA open loop, then keeps its
* integrator's value, and -0.3 mV is added, so each seed starts from the same residual and its
* mismatch reaches Gm3, Gm4 and the hold.
vson son 0 pwl(0 0 1u 0 1.01u 1 20u 1 20.01u 0)
vres res 0 pwl(0 0 20.5u 0 20.6u -0.3m)
bint 0 sint i = v(son)*18.8k*(v(outp) - v(outn))
cint sint 0 1
rint sint 0 1e12
bjp gp_ota gp_net v = -(v(son)*0.06*(v(outp) - v(outn)) + v(sint))/2 + v(res)/2
bjn gn_ota gn_net v = (v(son)*0.06*(v(outp) - v(outn)) + v(sint))/2 - v(res)/2

* DUT
xdut inp inn outp outn vocm ib clk_chop cal bal strobe trim5 trim4 trim3 trim2 trim1 trim0 trimh rrl cmp pok
+ gp_net gp_ota gn_net gn_ota vdd 0 vouchop_amp
cloadp outp 0 2p
cloadn outn 0 2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp outn clk_chop cal xdut.xrrl.run
tran 10n 372u 0 100n
wrdata rrl_seeds.txt v(outp) v(outn) v(clk_chop) v(cal) v(xdut.xrrl.run)
.endc
.end
