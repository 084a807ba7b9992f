vouchop chip at the edge of the input range: calibration, then gain for +12 mV and -12 mV

* include
.include $ROOT/cells/vouchop_amp.spice
.include $ROOT/cells/vouchop.spice

* supplies and references
vdd vdd 0 {vdd}
* vocm straight from its source
* Through 100 Ohm, ngspice stopped with a time step too small at node vocm on chopping edges at
* ss_cold once the loop cell was in, also with 1 nF on the pin or a shorter time step.
vocm vocm 0 0.6
iib ib 0 5u

* clocks and enable
* clk_chop rises every 20 us from t = 0, so the input flip at 340 us lands on a rising edge and
* the flip back at 670 us on a falling one.
vclk clkx 0 pulse(0 {vdd} 0 5n 5n 9.995u 20u)
rclk clkx clk_chop 100
* clk_cal stops after 130 cycles, 20 cycles after ready, as a microcontroller may stop it once ready is high.
* Its edges force short time steps, so the run is faster without them.
vcal clk_cal 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u 130)
ven en 0 pwl(0 0 5u 0 5.005u {vdd})

* input: +12 mV from before enable, -12 mV from 340 us, +12 mV again from 670 us, 350 mV common
* mode through 1 kOhm
vip inp 0 pwl(0 0.356 340u 0.356 340.1u 0.344 670u 0.344 670.1u 0.356)
vin inn 0 pwl(0 0.344 340u 0.344 340.1u 0.356 670u 0.356 670.1u 0.344)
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

* The latch output and pok cross the bridges' threshold while the operating point source-steps
* the supply, so the event and analog solutions get more alternations than the default 10.
.option maxopalter=200

* More Newton iterations per time point, as on the loop bench
.option itl4=100

* starting point for the operating point, near-typical values for the high-impedance nodes
.nodeset v(xdut.gp)=0.59 v(xdut.gn)=0.59 v(outp)=0.6 v(outn)=0.6
.nodeset v(xdut.xamp.o1)=0.53 v(xdut.xamp.o2)=0.53 v(xdut.xamp.g1)=0.53 v(xdut.xamp.g2)=0.53
.nodeset v(xdut.xamp.f1)=0.84 v(xdut.xamp.f2)=0.84 v(xdut.xamp.vcmfb)=0.23 v(xdut.xamp.vbn)=0.26
.nodeset v(xdut.xamp.vcn)=0.51 v(xdut.xamp.vcp)=0.3 v(xdut.xamp.vbt)=0.23 v(ib)=0.71
.nodeset v(xdut.xamp.ch2p)=0.6 v(xdut.xamp.ch2n)=0.6 v(xdut.xamp.xs1.t)=0.3
.nodeset v(xdut.xamp.xrrl.rg1)=0.65 v(xdut.xamp.xrrl.rg2)=0.65 v(xdut.xamp.xrrl.ba)=0.65 v(xdut.xamp.xrrl.bb)=0.65
.nodeset v(xdut.xamp.xrrl.ga)=0.34 v(xdut.xamp.xrrl.gb)=0.34 v(xdut.xamp.xrrl.i1)=0.48 v(xdut.xamp.xrrl.i2)=0.48
.nodeset v(xdut.xamp.xrrl.h1)=0.48 v(xdut.xamp.xrrl.h2)=0.48 v(xdut.xamp.xrrl.vref)=0.48 v(xdut.xamp.xrrl.cmp)=0.69

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp outn inp inn clk_chop clk_cal en ready trim5 trim4 trim3 trim2 trim1 trim0
tran 20n 992u 0 100n
wrdata chip.txt v(outp) v(outn) v(inp) v(inn) v(clk_chop) v(clk_cal) v(en) v(ready) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
.endc
.end
