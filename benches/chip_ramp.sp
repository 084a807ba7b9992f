vouchop chip from a supply ramp with en high, then a long disable, a second calibration and the gain

* include
.include $ROOT/cells/vouchop_amp.spice
.include $ROOT/cells/vouchop.spice

* supply, reference and bias current ramp together over 20 us
vdd vdd 0 pwl(0 0 20u {vdd})
vocm vocmx 0 pwl(0 0 20u 0.6)
rocm vocmx vocm 100
iib ib 0 pwl(0 0 20u 5u)

* clocks and enable
* clk_chop rises every 20 us from t = 0, so the input flip at 500 us lands on a rising edge.
vclk clkx 0 pulse(0 {vdd} 0 5n 5n 9.995u 20u)
rclk clkx clk_chop 100
* clk_cal stops after 380 cycles, 24 cycles after the second ready, as a microcontroller may stop it once ready is high.
* Its edges force short time steps, so the run is faster without them.
vcal clk_cal 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u 380)
* en high during the ramp, low from 150 us to 250 us
ven en 0 pwl(0 0 1u 0 1.005u {vdd} 150u {vdd} 150.005u 0 250u 0 250.005u {vdd})

* input: +2 mV from before enable, -2 mV from 500 us, 350 mV common mode through 1 kOhm
vip inp 0 pwl(0 0.351 500u 0.351 500.1u 0.349)
vin inn 0 pwl(0 0.349 500u 0.349 500.1u 0.351)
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

* mode pin: the ripple-reduction loop runs, high with the supply
vrrl rrl 0 pwl(0 0 20u {vdd})

* DUT
xdut pinp pinn outp outn vocm ib clk_chop cal bal strobe trim5 trim4 trim3 trim2 trim1 trim0 trimh rrl cmp pok vdd 0 vouchop
cloadp outp 0 2p
cloadn outn 0 2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp outn inp inn clk_chop clk_cal en ready trim5 trim4 trim3 trim2 trim1 trim0
tran 20n 622u 0 100n
wrdata chip.txt v(outp) v(outn) v(inp) v(inn) v(clk_chop) v(clk_cal) v(en) v(ready) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
.endc
.end
