vouchop model: ripple-reduction loop cell, Gm3 through CH4, Cint, its leak, Gm4 and its full scale

* include
.include @HEADER@
.include @NETLIST@

* supplies and references
vdd vdd 0 {vdd}
vocm vocm 0 0.6
iib ib 0 5u
xbias ib vocm vbn vcn vcp vbt vbr pok vdd 0 vouchop_bias

* Phases of a 50 kHz clock with 10 ns between them, phs rising at every multiple of 20 us, and clk_chop
* 8 ns ahead of each phase's fall, as the phase cell leads them. The hold samples in the dead time before
* each phs rise. The loop is held until cal falls at 5 us and released at the second sample after that,
* at 40 us.
vclk clkx 0 pulse({vdd} 0 9.99u 2n 2n 9.998u 20u)
vphs phsx 0 pulse(0 {vdd} 10n 2n 2n 9.986u 20u)
vphx phxx 0 pulse(0 {vdd} 10.01u 2n 2n 9.986u 20u)
vcal calx 0 pwl(0 {vdd} 5u {vdd} 5.01u 0)
vrrl rrlx 0 {vdd}
rclk clkx clk_chop 100
rphs phsx phs 100
rphx phxx phx 100
rcal calx cal 100
rrrl rrlx rrl 100

* CH4's phases as vouchop_phases makes them, ch3s = NOT phx and ch3x = NOT phs
vch3s ch3sx 0 pulse({vdd} 0 10.01u 2n 2n 9.986u 20u)
vch3x ch3xx 0 pulse({vdd} 0 10n 2n 2n 9.986u 20u)
rch3s ch3sx ch3s 100
rch3x ch3xx ch3x 100

* outputs at vocm, the difference from a source of 1 kOhm a side into the 2 pF loads
* The difference steps 50 ns after a phase edge, once the ties have opened, since a step inside the dead
* time would be taken up by the ties. Each step is seen by Gm3 until the next edge. +2 mV in the phs half
* and -2 mV in the phx half for the period from 40 us, then a period that starts without a step, and the
* opposite square wave for the period from 80 us. The difference stays at +2 mV after that.
vsq sq 0 pwl(0 -2m 40.06u -2m 40.062u 2m 50.06u 2m 50.062u -2m 70.06u -2m 70.062u 2m 80.06u 2m 80.062u -2m
+ 90.06u -2m 90.062u 2m)
bop opx 0 v=0.6 + 0.5*v(sq)
bon onx 0 v=0.6 - 0.5*v(sq)
rop opx outp 1k
ron onx outn 1k
cloadp outp 0 2p
cloadn outn 0 2p

* Current into d1 and out of d2, which the cascodes pass on to Cint: +2 nA for the period from 120 us,
* -2 nA for the next, +8 nA for the period from 180 us, none for three periods, +80 nA for three periods
* and -80 nA for four, which take Cint to either end of its swing. Each step comes half a microsecond after
* a phs rise, clear of its sample.
iinj d2 d1 pwl(0 0 120.5u 0 120.51u 2n 140.5u 2n 140.51u -2n 160.5u -2n 160.51u 0 180.5u 0 180.51u 8n 200.5u 8n
+ 200.51u 0 280.5u 0 280.51u 80n 340.5u 80n 340.51u -80n 420.5u -80n 420.51u 0)

* fold nodes at their working level, ammeters
vf1 f1 0 0.84
vf2 f2 0 0.84

* DUT, CH4 as wired in vouchop_amp
xch4 s1 s2 d1 d2 ch3s ch3s ch3x ch3x 0 vouchop_chopper
xrrl outp outn s1 s2 d1 d2 f1 f2 cal rrl clk_chop phs phx vbt vbn vdd 0 vouchop_rrl
cw15 s1 0 5f
cw16 s2 0 5f
cw17 d1 0 10f
cw18 d2 0 10f

.control
set num_threads=1

* The hold's difference and the fold currents in the settled part of each period, which hold what
* the sample at its start took. The hold's plates are the cell's own nodes, the only ones that the
* bench reads inside it.
save v(xrrl.h1) v(xrrl.h2) i(vf1) i(vf2)
tran 10n 440u 0 200n
let v_hold = v(xrrl.h1) - v(xrrl.h2)
let i_fold = i(vf1) - i(vf2)
meas tran v_hold_40 avg v_hold from=45u to=59u
meas tran i_fold_40 avg i_fold from=45u to=59u
meas tran v_hold_60 avg v_hold from=65u to=79u
meas tran i_fold_60 avg i_fold from=65u to=79u
meas tran v_hold_80 avg v_hold from=85u to=99u
meas tran i_fold_80 avg i_fold from=85u to=99u
meas tran v_hold_100 avg v_hold from=105u to=119u
meas tran i_fold_100 avg i_fold from=105u to=119u
meas tran v_hold_120 avg v_hold from=125u to=139u
meas tran i_fold_120 avg i_fold from=125u to=139u
meas tran v_hold_140 avg v_hold from=145u to=159u
meas tran i_fold_140 avg i_fold from=145u to=159u
meas tran v_hold_160 avg v_hold from=165u to=179u
meas tran i_fold_160 avg i_fold from=165u to=179u
meas tran v_hold_180 avg v_hold from=185u to=199u
meas tran i_fold_180 avg i_fold from=185u to=199u
meas tran v_hold_200 avg v_hold from=205u to=219u
meas tran i_fold_200 avg i_fold from=205u to=219u
meas tran v_hold_220 avg v_hold from=225u to=239u
meas tran i_fold_220 avg i_fold from=225u to=239u
meas tran v_hold_240 avg v_hold from=245u to=259u
meas tran i_fold_240 avg i_fold from=245u to=259u
meas tran v_hold_260 avg v_hold from=265u to=279u
meas tran i_fold_260 avg i_fold from=265u to=279u
meas tran v_hold_280 avg v_hold from=285u to=299u
meas tran i_fold_280 avg i_fold from=285u to=299u
meas tran v_hold_340 avg v_hold from=345u to=359u
meas tran i_fold_340 avg i_fold from=345u to=359u
meas tran v_hold_420 avg v_hold from=425u to=439u
meas tran i_fold_420 avg i_fold from=425u to=439u
echo "v_hold_40 = $&v_hold_40"
echo "i_fold_40 = $&i_fold_40"
echo "v_hold_60 = $&v_hold_60"
echo "i_fold_60 = $&i_fold_60"
echo "v_hold_80 = $&v_hold_80"
echo "i_fold_80 = $&i_fold_80"
echo "v_hold_100 = $&v_hold_100"
echo "i_fold_100 = $&i_fold_100"
echo "v_hold_120 = $&v_hold_120"
echo "i_fold_120 = $&i_fold_120"
echo "v_hold_140 = $&v_hold_140"
echo "i_fold_140 = $&i_fold_140"
echo "v_hold_160 = $&v_hold_160"
echo "i_fold_160 = $&i_fold_160"
echo "v_hold_180 = $&v_hold_180"
echo "i_fold_180 = $&i_fold_180"
echo "v_hold_200 = $&v_hold_200"
echo "i_fold_200 = $&i_fold_200"
echo "v_hold_220 = $&v_hold_220"
echo "i_fold_220 = $&i_fold_220"
echo "v_hold_240 = $&v_hold_240"
echo "i_fold_240 = $&i_fold_240"
echo "v_hold_260 = $&v_hold_260"
echo "i_fold_260 = $&i_fold_260"
echo "v_hold_280 = $&v_hold_280"
echo "i_fold_280 = $&i_fold_280"
echo "v_hold_340 = $&v_hold_340"
echo "i_fold_340 = $&i_fold_340"
echo "v_hold_420 = $&v_hold_420"
echo "i_fold_420 = $&i_fold_420"
.endc
.end
