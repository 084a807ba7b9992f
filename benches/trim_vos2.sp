vouchop trim with one second-stage input device shifted by 10 mV

* include
.include $ROOT/cells/vouchop_amp.spice

* supplies and references
vdd vdd 0 {vdd}
vocm vocmx 0 0.6
rocm vocmx vocm 100
iib ib 0 5u

* clocks and enable
vclk clkx 0 pulse(0 {vdd} 0 5n 5n 9.995u 20u)
rclk clkx clk_chop 100
* clk_cal stops after 140 cycles, 10 cycles after ready, as a microcontroller may stop it once ready is high.
* Its edges force short time steps, so the run is faster without them.
vcal clk_cal 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u 140)
ven en 0 pwl(0 0 25u 0 25.005u {vdd})

* input at 350 mV through 1 kOhm
vip sp 0 0.35
vin sn 0 0.35
rsp sp inp 1k
rsn sn inn 1k

* calibration logic, co-simulated
ain [clk_cal en pok cmp hold] [dclk den dpok dcmp dhold] logic_in
.model logic_in adc_bridge in_low=0.6 in_high=0.6
acal [dclk den dpok dcmp] [dcal dbal dstrobe dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 dtrimh dready] cal_logic
.model cal_logic d_cosim simulation="$ROOT/build/cosim/vouchop_cal_cosim.so"
aor [dcal dhold] dcalx hold_or
.model hold_or d_or rise_delay=1n fall_delay=1n
aout [dcalx dbal dstrobe dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 dtrimh dready]
+ [lcal lbal lstrobe ltrim5 ltrim4 ltrim3 ltrim2 ltrim1 ltrim0 ltrimh ready] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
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

* bench hold of cal after ready, and the servo windows
vhold hold 0 pwl(0 0 135u 0 135.005u {vdd})
vson son 0 pwl(0 0 1u 0 1.01u 1 20u 1 20.01u 0 136u 0 136.01u 1)

* servo in the joints, zero while the logic calibrates
* A PI loop at about 300 kHz crossing, so the joints settle to the offset in a few us.
bint 0 sint i = v(son)*18.8k*(v(outp) - v(outn))
cint sint 0 1
rint sint 0 1e12
bjp gp_ota gp_net v = -v(son)*(0.06*(v(outp) - v(outn)) + v(sint))/2
bjn gn_ota gn_net v = v(son)*(0.06*(v(outp) - v(outn)) + v(sint))/2
bvos vos 0 v = -((v(gp_ota) - v(gp_net)) - (v(gn_ota) - v(gn_net)))

* DUT
xdut inp inn outp outn vocm ib clk_chop cal bal strobe trim5 trim4 trim3 trim2 trim1 trim0 trimh rrl cmp pok
+ gp_net gp_ota gn_net gn_ota vdd 0 vouchop_amp
cloadp outp 0 2p
cloadn outn 0 2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp outn en clk_cal ready bal strobe vos
* xm11 of the second stage 10 mV above its neighbour, a schematic device
alter @n.xdut.xs2.xm11.nsg13_lv_nmos[delvto]=0.01
tran 20n 166u 0 100n
wrdata trim.txt v(outp) v(outn) v(en) v(clk_cal) v(ready) v(bal) v(strobe) v(vos)
.endc
.end
