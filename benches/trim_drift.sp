vouchop trim drift: code found at 27 C and held, offset read again at -40 C, 85 C and 27 C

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
venx enx 0 pwl(0 0 25u 0 25.005u {vdd})

* code hold
* Once frz is high the pins leave the logic, which may keep its state between runs. cal is held high
* and the trim pins take the code found at 27 C with the half unit on its running side, the state in
* which the trim bench reads the offset after ready.
vfrz frz 0 0
ben en 0 v = v(frz) > 0.5 ? 0 : v(enx)
vh5 h5 0 0
vh4 h4 0 0
vh3 h3 0 0
vh2 h2 0 0
vh1 h1 0 0
vh0 h0 0 0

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
bcal mcal 0 v = v(frz) > 0.5 ? v(vdd) : v(lcal)
rlcal mcal cal 100
bbal mbal 0 v = v(frz) > 0.5 ? 0 : v(lbal)
rlbal mbal bal 100
bstrobe mstrobe 0 v = v(frz) > 0.5 ? 0 : v(lstrobe)
rlstb mstrobe strobe 100
bt5 mt5 0 v = v(frz) > 0.5 ? v(h5) : v(ltrim5)
rlt5 mt5 trim5 100
bt4 mt4 0 v = v(frz) > 0.5 ? v(h4) : v(ltrim4)
rlt4 mt4 trim4 100
bt3 mt3 0 v = v(frz) > 0.5 ? v(h3) : v(ltrim3)
rlt3 mt3 trim3 100
bt2 mt2 0 v = v(frz) > 0.5 ? v(h2) : v(ltrim2)
rlt2 mt2 trim2 100
bt1 mt1 0 v = v(frz) > 0.5 ? v(h1) : v(ltrim1)
rlt1 mt1 trim1 100
bt0 mt0 0 v = v(frz) > 0.5 ? v(h0) : v(ltrim0)
rlt0 mt0 trim0 100
bth mth 0 v = v(frz) > 0.5 ? v(vdd) : v(ltrimh)
rlth mth trimh 100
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
save outp outn en ready trim5 trim4 trim3 trim2 trim1 trim0 vos vdd

* calibration at 27 C
option temp=27
tran 20n 166u 0 100n
meas tran offset_after_27 avg v(vos) from=156u to=166u
let last = length(time) - 1
let code = 0
let bit5 = v(trim5)[last] gt v(vdd)[last]/2
let bit4 = v(trim4)[last] gt v(vdd)[last]/2
let bit3 = v(trim3)[last] gt v(vdd)[last]/2
let bit2 = v(trim2)[last] gt v(vdd)[last]/2
let bit1 = v(trim1)[last] gt v(vdd)[last]/2
let bit0 = v(trim0)[last] gt v(vdd)[last]/2
let code = 32*bit5 + 16*bit4 + 8*bit3 + 4*bit2 + 2*bit1 + bit0
let level5 = bit5*v(vdd)[last]
let level4 = bit4*v(vdd)[last]
let level3 = bit3*v(vdd)[last]
let level2 = bit2*v(vdd)[last]
let level1 = bit1*v(vdd)[last]
let level0 = bit0*v(vdd)[last]
let after27 = offset_after_27*1e3
echo "code = $&code"
echo "offset_after_27_mv = $&after27"

* code held, offset at each temperature
alter vh5 dc = $&level5
alter vh4 dc = $&level4
alter vh3 dc = $&level3
alter vh2 dc = $&level2
alter vh1 dc = $&level1
alter vh0 dc = $&level0
alter vfrz dc = 1

option temp=-40
tran 20n 20u 0 100n
meas tran held_cold avg v(vos) from=15u to=20u
let cold = held_cold*1e3
echo "offset_held_m40_mv = $&cold"

option temp=85
tran 20n 20u 0 100n
meas tran held_hot avg v(vos) from=15u to=20u
let hot = held_hot*1e3
echo "offset_held_85_mv = $&hot"

option temp=27
tran 20n 20u 0 100n
meas tran held_room avg v(vos) from=15u to=20u
let room = held_room*1e3
echo "offset_held_27_mv = $&room"
.endc
.end
