vouchop rrl_range: correction range of the ripple-reduction loop from a placed residual of +3 mV, then -3 mV

* include
.include $ROOT/cells/vouchop_amp.spice

* options
* More Newton iterations per time point, and a 10 ns print step below: with the defaults and
* 20 ns ngspice stopped with a time step too small on a chopping edge at ff_hot.
.option itl4=100

* supplies and references
vdd vdd 0 {vdd}
* vocm straight from its source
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

* mode pin
* rrl rises at 30 us, so the hold lasts until the clk_chop rise at 60 us and the open loop is
* seen over two whole periods, one with each sign of the placed residual.
vrrl rrlx 0 pwl(0 0 30u 0 30.005u {vdd})
rrrl rrlx rrl 100

* input at 350 mV through 1 kOhm
vip sp 0 0.35
vin sn 0 0.35
rsp sp inp 1k
rsn sn inn 1k

* placed residual in the OTA input joints, half on each side
* -3 mV over the first held period, +3 mV from 40 us, then -3 mV from 140 us. Each change starts
* 10 ns after a clk_chop rise. Gm3 saturates at this residual, and the correction slews to one end
* of its range over about four periods after the release and to the other end over about six
* after the change. The last two periods of each are read, so a correction still slewing reads
* low. vjn points from gn_ota to gn_net, so the same values lower gn_ota.
vjp gp_ota gp_net pwl(0 -1.5m 40.01u -1.5m 40.11u 1.5m 140.01u 1.5m 140.11u -1.5m)
vjn gn_net gn_ota pwl(0 -1.5m 40.01u -1.5m 40.11u 1.5m 140.01u 1.5m 140.11u -1.5m)

* DUT
xdut inp inn outp outn vocm ib clk_chop cal bal strobe trim5 trim4 trim3 trim2 trim1 trim0 trimh rrl cmp pok
+ gp_net gp_ota gn_net gn_ota vdd 0 vouchop_amp
cloadp outp 0 2p
cloadn outn 0 2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp outn clk_chop cal xdut.xrrl.run gp_ota gp_net gn_ota gn_net
tran 10n 281u 0 100n
let placed = v(gp_ota) - v(gp_net) + v(gn_net) - v(gn_ota)
wrdata rrl_range.txt v(outp) v(outn) v(clk_chop) v(cal) v(xdut.xrrl.run) placed
.endc
.end
