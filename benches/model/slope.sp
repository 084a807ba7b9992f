vouchop model: open-loop integration slope in the calibration configuration at two trim codes

* include
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/vouchop_amp.spice
.include @ROOT@/cells/vouchop.spice

* supplies and references
vdd vdd 0 {vdd}
vocm vocmx 0 0.6
rocm vocmx vocm 100
iib ib 0 5u

* clock, as the chip bench
vclk clkx 0 pulse(0 {vdd} 0 5n 5n 9.995u 20u)
rclk clkx clk_chop 100

* logic pins through a cell's output resistance: cal held, two trials, code 32 and then code 36
vcal lcal 0 {vdd}
vbal lbal 0 pwl(0 {vdd} 4u {vdd} 4.001u 0 9u 0 9.001u {vdd} 11u {vdd} 11.001u 0)
vstb lstrobe 0 0
vt5 ltrim5 0 {vdd}
vt4 ltrim4 0 0
vt3 ltrim3 0 0
vt2 ltrim2 0 pwl(0 0 9.5u 0 9.501u {vdd})
vt1 ltrim1 0 0
vt0 ltrim0 0 0
vth ltrimh 0 0
rlcal lcal cal 100
rlbal lbal bal 100
rlstb lstrobe strobe 100
rlt5 ltrim5 trim5 100
rlt4 ltrim4 trim4 100
rlt3 ltrim3 trim3 100
rlt2 ltrim2 trim2 100
rlt1 ltrim1 trim1 100
rlt0 ltrim0 trim0 100
rlth ltrimh trimh 100
vrrl rrl 0 0

* input, 2 mV at 350 mV common mode through 1 kOhm, shorted by CH1 in calibration
vip inp 0 0.351
vin inn 0 0.349
rsp inp pinp 1k
rsn inn pinn 1k

* DUT
xdut pinp pinn outp outn vocm ib clk_chop cal bal strobe trim5 trim4 trim3 trim2 trim1 trim0 trimh rrl cmp pok vdd 0 vouchop
cloadp outp 0 2p
cloadn outn 0 2p

* starting point for the operating point, as the chip bench
.nodeset v(xdut.gp)=0.59 v(xdut.gn)=0.59 v(outp)=0.6 v(outn)=0.6
.nodeset v(xdut.xamp.o1)=0.53 v(xdut.xamp.o2)=0.53 v(xdut.xamp.g1)=0.53 v(xdut.xamp.g2)=0.53
.nodeset v(xdut.xamp.f1)=0.84 v(xdut.xamp.f2)=0.84 v(xdut.xamp.vcmfb)=0.23 v(xdut.xamp.vbn)=0.26
.nodeset v(xdut.xamp.vcn)=0.51 v(xdut.xamp.vcp)=0.3 v(xdut.xamp.vbt)=0.23 v(ib)=0.71
.nodeset v(xdut.xamp.ch2p)=0.6 v(xdut.xamp.ch2n)=0.6 v(xdut.xamp.xs1.t)=0.3

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp outn bal
tran 10n 16u 0 50n
wrdata slope.txt v(outp) v(outn) v(bal)
.endc
.end
