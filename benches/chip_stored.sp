vouchop chip ripple with no input, then with 2 mV held through a second calibration

* include
.include $ROOT/cells/vouchop_amp.spice
.include $ROOT/cells/vouchop.spice

* supplies and references
vdd vdd 0 {vdd}
vocm vocmx 0 0.6
rocm vocmx vocm 100
iib ib 0 5u

* clocks and enable
vclk clkx 0 pulse(0 {vdd} 0 5n 5n 9.995u 20u)
rclk clkx clk_chop 100
* clk_cal runs for each calibration and stops 20 cycles after its ready, as a microcontroller may
* stop it once ready is high. Two pulse trains in series give the two bursts.
vcal clk_cal calb pulse(0 {vdd} 0.5u 5n 5n 495n 1u 130)
vcalb calb 0 pulse(0 {vdd} 260.5u 5n 5n 495n 1u 130)
* en high from 5 us, low from 240 us to 260 us
ven en 0 pwl(0 0 5u 0 5.005u {vdd} 240u {vdd} 240.005u 0 260u 0 260.005u {vdd})

* input: zero through the first calibration, +2 mV from 240 us and through the second
vip inp 0 pwl(0 0.35 240u 0.35 240.1u 0.351)
vin inn 0 pwl(0 0.35 240u 0.35 240.1u 0.349)
rsp inp pinp 1k
rsn inn pinn 1k

* calibration logic, co-simulated
ain [clk_cal en pok cmp] [dclk den dpok dcmp] logic_in
.model logic_in adc_bridge in_low=0.6 in_high=0.6
acal [dclk den dpok dcmp] [dcal dbal dstrobe dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 dtrimh dready] cal_logic
.model cal_logic d_cosim simulation="$ROOT/build/cosim/vouchop_cal_cosim.so"
aout [dcal dbal dstrobe dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 dtrimh dready]
+ [lcal lbal lstrobe ltrim5 ltrim4 ltrim3 ltrim2 ltrim1 ltrim0 ltrimh ready] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

* logic outputs through a cell's output resistance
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

* mode pin: the ripple-reduction loop runs
vrrl rrl 0 {vdd}

* DUT
xdut pinp pinn outp outn vocm ib clk_chop cal bal strobe trim5 trim4 trim3 trim2 trim1 trim0 trimh rrl cmp pok vdd 0 vouchop
cloadp outp 0 2p
cloadn outn 0 2p

* starting point for the operating point, near-typical values for the high-impedance nodes
.nodeset v(xdut.gp)=0.59 v(xdut.gn)=0.59 v(outp)=0.6 v(outn)=0.6
.nodeset v(xdut.xamp.o1)=0.53 v(xdut.xamp.o2)=0.53 v(xdut.xamp.g1)=0.53 v(xdut.xamp.g2)=0.53
.nodeset v(xdut.xamp.f1)=0.84 v(xdut.xamp.f2)=0.84 v(xdut.xamp.vcmfb)=0.23 v(xdut.xamp.vbn)=0.26
.nodeset v(xdut.xamp.vcn)=0.51 v(xdut.xamp.vcp)=0.3 v(xdut.xamp.vbt)=0.23 v(ib)=0.71
.nodeset v(xdut.xamp.ch2p)=0.6 v(xdut.xamp.ch2n)=0.6 v(xdut.xamp.xs1.t)=0.3

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp outn clk_chop
tran 20n 522u 0 100n
wrdata ripple.txt v(outp) v(outn) v(clk_chop)
.endc
.end
