vouchop rrl_ramp: square wave at the outputs while the input ramps at 7.5 mV/ms, loop running

* include
.include $ROOT/cells/vouchop_amp.spice
.include $ROOT/cells/vouchop.spice

* options
* More Newton iterations per time point, as on the loop bench
.option itl4=100

* supplies and references
vdd vdd 0 {vdd}
* vocm straight from its source, as on the loop bench
vocm vocm 0 0.6
iib ib 0 5u

* chopping clock
vclk clkx 0 pulse(0 {vdd} 0 5n 5n 9.995u 20u)
rclk clkx clk_chop 100

* logic pins: the end of the last trial, then the code held at mid-scale
vcal calx 0 pwl(0 {vdd} 10u {vdd} 10.005u 0)
rcal calx cal 100
vbal balx 0 pwl(0 {vdd} 2u {vdd} 2.005u 0)
rbal balx bal 100
vstb strobe 0 0
vt5 t5x 0 {vdd}
rt5 t5x trim5 100
rt4 trim4 0 100
rt3 trim3 0 100
rt2 trim2 0 100
rt1 trim1 0 100
rt0 trim0 0 100
vth thx 0 pwl(0 0 10u 0 10.005u {vdd})
rth thx trimh 100

* mode pin: the loop runs, and its hold releases at 40 us
vrrl rrlx 0 {vdd}
rrrl rrlx rrl 100

* input ramp, 350 mV common mode through 1 kOhm
* The ramp starts three periods after the release, once the loop has taken out most of the
* part's own residual, and runs for 300 us to +2.25 mV.
vip sp 0 pwl(0 0.35 100u 0.35 400u 0.351125)
vin sn 0 pwl(0 0.35 100u 0.35 400u 0.348875)
rsp sp inp 1k
rsn sn inn 1k

* DUT
xdut inp inn outp outn vocm ib clk_chop cal bal strobe trim5 trim4 trim3 trim2 trim1 trim0 trimh rrl cmp pok vdd 0 vouchop
cloadp outp 0 2p
cloadn outn 0 2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp outn inp inn clk_chop cal xdut.xamp.xrrl.run
tran 10n 401u 0 100n
wrdata rrl_ramp.txt v(outp) v(outn) v(inp) v(inn) v(clk_chop) v(cal) v(xdut.xamp.xrrl.run)
.endc
.end
