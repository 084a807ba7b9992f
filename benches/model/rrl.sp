vouchop model: ripple-reduction loop cell, Gm3 through CH4, Cint, its leak, Gm4 and its full scale

* include
.include @HEADER@
.include @NETLIST@

* supplies and references
vdd vdd 0 {vdd}
vocm vocm 0 0.6
iib ib 0 5u
xbias ib vocm vbn vcn vcp vbt vbr pok vdd 0 vouchop_bias

* Phases of a 50 kHz clock with 10 ns between them, phs rising at every multiple of 20 us. The loop is
* held until 5 us and released on the second phs rise after that, at 40 us.
vphs phs 0 pulse(0 {vdd} 10n 2n 2n 9.986u 20u)
vphx phx 0 pulse(0 {vdd} 10.01u 2n 2n 9.986u 20u)
vcal cal 0 pwl(0 {vdd} 5u {vdd} 5.01u 0)
vrrl rrl 0 {vdd}

* Outputs at vocm with a square wave of sq volts peak, positive while phs is high: +2 mV to 60 us,
* -2 mV to 80 us, none after. The sign follows phs - phx, so both outputs sit at vocm in the dead time,
* where sq changes.
vsq sq 0 pwl(0 2m 60.001u 2m 60.008u -2m 80.001u -2m 80.008u 0)
bop outp 0 v=0.6 + 0.5*v(sq)*tanh(20*(v(phs) - v(phx)))
bon outn 0 v=0.6 - 0.5*v(sq)*tanh(20*(v(phs) - v(phx)))

* Current into d1 and out of d2, which the cascodes pass on to Cint: +2 nA for the period from 80 us,
* -2 nA for the next, +8 nA for the period from 140 us, none for two periods, +60 nA for three periods
* and -60 nA for four. Each step comes half a microsecond after a phs rise, clear of its sample.
iinj d2 d1 pwl(0 0 80.5u 0 80.51u 2n 100.5u 2n 100.51u -2n 120.5u -2n 120.51u 0 140.5u 0 140.51u 8n 160.5u 8n
+ 160.51u 0 200.5u 0 200.51u 60n 260.5u 60n 260.51u -60n 340.5u -60n 340.51u 0)

* fold nodes at their working level, ammeters
vf1 f1 0 0.84
vf2 f2 0 0.84

* DUT, CH4 as wired in vouchop_amp
xch4 s1 s2 d1 d2 phs phs phx phx 0 vouchop_chopper
xrrl outp outn s1 s2 d1 d2 f1 f2 cal rrl phs phx vbt vbn vdd 0 vouchop_rrl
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
tran 10n 360u 0 200n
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
meas tran v_hold_260 avg v_hold from=265u to=279u
meas tran i_fold_260 avg i_fold from=265u to=279u
meas tran v_hold_340 avg v_hold from=345u to=359u
meas tran i_fold_340 avg i_fold from=345u to=359u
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
echo "v_hold_260 = $&v_hold_260"
echo "i_fold_260 = $&i_fold_260"
echo "v_hold_340 = $&v_hold_340"
echo "i_fold_340 = $&i_fold_340"
.endc
.end
