vouchop model: chopped gain of the transistors on the stimulus that the model is given too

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

* logic pins through a cell's output resistance: calibration configuration until the release,
* then amplifying at mid-scale with the half unit moved across
vcal lcal 0 pwl(0 {vdd} @RELEASE@ {vdd} @RELEASE_END@ 0)
vth ltrimh 0 pwl(0 0 @RELEASE@ 0 @RELEASE_END@ {vdd})
vbal lbal 0 0
vstb lstrobe 0 0
vt5 ltrim5 0 {vdd}
vt4 ltrim4 0 0
vt3 ltrim3 0 0
vt2 ltrim2 0 0
vt1 ltrim1 0 0
vt0 ltrim0 0 0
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

* loop running, as on the chip, released at 40 us
vrrl lrrl 0 {vdd}
rlrrl lrrl rrl 100

* input: +2 mV from the start, -2 mV from the flip, 350 mV common mode through 1 kOhm
vip inp 0 pwl(0 0.351 @FLIP@ 0.351 @FLIP_END@ 0.349)
vin inn 0 pwl(0 0.349 @FLIP@ 0.349 @FLIP_END@ 0.351)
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
save outp outn inp inn clk_chop cal
tran 20n @STOP@ 0 100n
wrdata chopped.txt v(outp) v(outn) v(inp) v(inn) v(clk_chop) v(cal)
.endc
.end
