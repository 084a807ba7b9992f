vouchop_cal co-simulated through d_cosim against a behavioural comparator
* The library path is relative to the repository root, where make cosim writes it.

* parameters
.param offset = 3.1m
.param lsb = 0.3m
.param wu = 18.85meg

* sources
vclk clk 0 pulse(0 1.2 0.5u 5n 5n 495n 1u)
ven en 0 pwl(0 0 4.3u 0 4.305u 1.2)
vpok pok 0 1.2

* logic under test
ain [clk en pok cmp] [dclk den dpok dcmp] logic_in
.model logic_in adc_bridge in_low=0.6 in_high=0.6

acal [dclk den dpok dcmp] [dcal dbal dstrobe dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 dtrimh dready] cal_logic
.model cal_logic d_cosim simulation="build/cosim/vouchop_cal_cosim.so"

aout [dcal dbal dstrobe dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 dtrimh dready]
+ [cal bal strobe trim5 trim4 trim3 trim2 trim1 trim0 trimh ready] logic_out
.model logic_out dac_bridge out_low=0 out_high=1.2 t_rise=5n t_fall=5n

* test comparator
* An open-loop OTA integrates the input-referred residual at wu into vd = outp - outn, and bal
* shorts it. A set trim bit lowers outp - outn by lsb times its weight about mid-scale.
bcode code 0 v = 32*u(v(trim5)-0.6) + 16*u(v(trim4)-0.6) + 8*u(v(trim3)-0.6)
+ + 4*u(v(trim2)-0.6) + 2*u(v(trim1)-0.6) + u(v(trim0)-0.6)
bint 0 vd i = {wu}*1p*({offset} - {lsb}*(v(code) - 32))
cint vd 0 1p
bclamp vd 0 i = u(v(vd)-0.6)*(v(vd)-0.6)/1k + u(-0.6-v(vd))*(v(vd)+0.6)/1k
sbal vd 0 bal 0 balance
.model balance sw vt=0.6 vh=0.1 ron=1k roff=1t

asign [vd] [dsign] sign
.model sign adc_bridge in_low=0 in_high=0
alatch dsign dstrobe null null dlatch null latch
.model latch d_dff
acmp [dlatch] [cmp] cmp_out
.model cmp_out dac_bridge out_low=0 out_high=1.2 t_rise=5n t_fall=5n

.control
set num_threads=1
tran 10n 130u 0 50n

let failed = 0
let tc = 1u

* reset state
* Sampled before the first clock edge, where only the asynchronous reset acts, and just before en.
let reset_errors = 0
foreach t_reset 0.25u 4u
    meas tran cal_reset find v(cal) at=$t_reset
    meas tran bal_reset find v(bal) at=$t_reset
    meas tran strobe_reset find v(strobe) at=$t_reset
    meas tran ready_reset find v(ready) at=$t_reset
    meas tran trimh_reset find v(trimh) at=$t_reset
    meas tran b5 find v(trim5) at=$t_reset
    meas tran b4 find v(trim4) at=$t_reset
    meas tran b3 find v(trim3) at=$t_reset
    meas tran b2 find v(trim2) at=$t_reset
    meas tran b1 find v(trim1) at=$t_reset
    meas tran b0 find v(trim0) at=$t_reset
    let code_reset = 32*(b5 gt 0.6) + 16*(b4 gt 0.6) + 8*(b3 gt 0.6) + 4*(b2 gt 0.6)
    + + 2*(b1 gt 0.6) + (b0 gt 0.6)
    let cal_reset = cal_reset gt 0.6
    let bal_reset = bal_reset gt 0.6
    let strobe_reset = strobe_reset gt 0.6
    let ready_reset = ready_reset gt 0.6
    let trimh_reset = trimh_reset gt 0.6
    if cal_reset <> 1 | bal_reset <> 0 | strobe_reset <> 0 | ready_reset <> 0 | code_reset <> 32 | trimh_reset <> 0
        let reset_errors = reset_errors + 1
        echo "check failed: reset state at $t_reset"
    end
end
let failed = failed + reset_errors

* clock edges
* An edge count between two events is taken from the first clock edge, so that delays in the
* bridges and the logic never move a count.
let t_en = -1
let t_clock = -1
let t_ready = -1
let t_cal = -1
meas tran t_en when v(en)=0.6 rise=1
meas tran t_clock when v(clk)=0.6 rise=1
meas tran t_ready when v(ready)=0.6 rise=1
meas tran t_cal when v(cal)=0.6 fall=1
if t_en < 0 | t_clock < 0 | t_ready < 0 | t_cal < 0
    let failed = failed + 1
    echo "check failed: en, clk, cal or ready never switched"
end
let edge_en = floor((t_en - t_clock)/tc)
let ready_cycles = floor((t_ready - t_clock)/tc) - edge_en
let cal_cycles = floor((t_cal - t_clock)/tc) - edge_en
let release_cycles = ready_cycles - cal_cycles

* trials
let k = 1
let start_cycles = -1
let trial_errors = 0
repeat 6
    let t_bal = -1
    let t_bal_end = -1
    let t_strobe = -1
    let t_strobe_end = -1
    meas tran t_bal when v(bal)=0.6 rise=$&k
    meas tran t_bal_end when v(bal)=0.6 fall=$&k
    meas tran t_strobe when v(strobe)=0.6 rise=$&k
    meas tran t_strobe_end when v(strobe)=0.6 fall=$&k
    let bal_edge = floor((t_bal - t_clock)/tc) - edge_en
    if k = 1
        let start_cycles = bal_edge
    end
    let bal_width = floor((t_bal_end - t_clock)/tc) - edge_en - bal_edge
    let strobe_delay = floor((t_strobe - t_clock)/tc) - edge_en - bal_edge
    let strobe_width = floor((t_strobe_end - t_clock)/tc) - edge_en - bal_edge - strobe_delay
    if t_bal < 0 | bal_edge <> start_cycles + 16*(k - 1) | bal_width <> 2 | strobe_delay <> 14 | strobe_width <> 1
        let trial_errors = trial_errors + 1
        echo "check failed: trial $&k timing"
    end
    let t_sample = t_strobe + 0.5*tc
    meas tran b5 find v(trim5) at=$&t_sample
    meas tran b4 find v(trim4) at=$&t_sample
    meas tran b3 find v(trim3) at=$&t_sample
    meas tran b2 find v(trim2) at=$&t_sample
    meas tran b1 find v(trim1) at=$&t_sample
    meas tran b0 find v(trim0) at=$&t_sample
    let trial_code = 32*(b5 gt 0.6) + 16*(b4 gt 0.6) + 8*(b3 gt 0.6) + 4*(b2 gt 0.6)
    + + 2*(b1 gt 0.6) + (b0 gt 0.6)
    echo "trial_code_$&k = $&trial_code"
    let k = k + 1
end

let t_extra = -1
meas tran t_extra when v(strobe)=0.6 rise=7
if t_extra > 0
    let trial_errors = trial_errors + 1
    echo "check failed: more than six strobes"
end
let t_extra = -1
meas tran t_extra when v(bal)=0.6 rise=7
if t_extra > 0
    let trial_errors = trial_errors + 1
    echo "check failed: more than six balance pulses"
end

* The LSB is decided as the sixth strobe ends, and cal falls on the same edge.
if t_strobe_end < 0 | abs(t_cal - t_strobe_end) > 0.1*tc
    let trial_errors = trial_errors + 1
    echo "check failed: cal did not fall with the LSB decision"
end
if start_cycles <> 3 | release_cycles <> 8 | ready_cycles <> 106
    let failed = failed + 1
    echo "check failed: sequence length"
end
let failed = failed + trial_errors

* final code
meas tran b5 find v(trim5) at=129u
meas tran b4 find v(trim4) at=129u
meas tran b3 find v(trim3) at=129u
meas tran b2 find v(trim2) at=129u
meas tran b1 find v(trim1) at=129u
meas tran b0 find v(trim0) at=129u
let code = 32*(b5 gt 0.6) + 16*(b4 gt 0.6) + 8*(b3 gt 0.6) + 4*(b2 gt 0.6) + 2*(b1 gt 0.6)
+ + (b0 gt 0.6)
meas tran cal_final find v(cal) at=129u
meas tran ready_final find v(ready) at=129u
meas tran trimh_final find v(trimh) at=129u
let cal_final = cal_final gt 0.6
let ready_final = ready_final gt 0.6
let trimh_final = trimh_final gt 0.6

* results
echo "cal_reset = $&cal_reset"
echo "bal_reset = $&bal_reset"
echo "strobe_reset = $&strobe_reset"
echo "ready_reset = $&ready_reset"
echo "trimh_reset = $&trimh_reset"
echo "code_reset = $&code_reset"
echo "start_cycles = $&start_cycles"
echo "cal_cycles = $&cal_cycles"
echo "release_cycles = $&release_cycles"
echo "ready_cycles = $&ready_cycles"
echo "cal_final = $&cal_final"
echo "ready_final = $&ready_final"
echo "trimh_final = $&trimh_final"
echo "code = $&code"
echo "checks_failed = $&failed"
.endc

.end
