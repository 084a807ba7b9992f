vouchop rrl: ripple-reduction loop from a placed first-stage residual of +0.3 mV and -0.3 mV

* include
.include $ROOT/cells/vouchop_amp.spice

* options
* More Newton iterations per time point, and a 10 ns print step below: with the defaults and
* 20 ns ngspice stopped with a time step too small on a chopping edge at ff_hot.
.option itl4=100

* supplies and references
vdd vdd 0 {vdd}
* vocm straight from its source, as on the loop bench
* Through 100 Ohm, ngspice stopped with a time step too small at node vocm on chopping edges at
* tt and ss_cold, with 2 pF on the pin as well.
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
vrrl rrlx 0 {vdd}
rrrl rrlx rrl 100

* input at 350 mV through 1 kOhm
vip sp 0 0.35
vin sn 0 0.35
rsp sp inp 1k
rsn sn inn 1k

* placed residual in the OTA input joints, half on each side
* 0.3 mV until 362 us, then 3 mV, beyond the loop's range, so the last periods show its full
* correction. vjn points from gn_ota to gn_net, so the same values lower gn_ota. The second run
* gives both sources the negative values through alter.
vjp gp_ota gp_net pwl(0 0.15m 362u 0.15m 362.1u 1.5m)
vjn gn_net gn_ota pwl(0 0.15m 362u 0.15m 362.1u 1.5m)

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
tran 10n 500u 0 100n
wrdata rrl_plus.txt v(outp) v(outn) v(clk_chop) v(cal) v(xdut.xrrl.run)
alter @vjp[pwl] = [ 0 -0.15m 362u -0.15m 362.1u -1.5m ]
alter @vjn[pwl] = [ 0 -0.15m 362u -0.15m 362.1u -1.5m ]
tran 10n 500u 0 100n
wrdata rrl_minus.txt v(outp) v(outn) v(clk_chop) v(cal) v(xdut.xrrl.run)
.endc
.end
