vouchop model: ripple-reduction loop cell, Cint, Gm3 through CH4, Gm4 and its full scale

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

* Outputs at vocm with a square wave of sq volts peak, positive while phs is high: +2 mV from 40 to
* 60 us, -2 mV to 80 us, none to 320 us and +2 mV after. The sign follows phs - phx, so both outputs
* sit at vocm in the dead time.
vsq sq 0 pwl(0 2m 59.9u 2m 60u -2m 79.9u -2m 80u 0 319.9u 0 320u 2m)
bop outp 0 v=0.6 + 0.5*v(sq)*tanh(20*(v(phs) - v(phx)))
bon outn 0 v=0.6 - 0.5*v(sq)*tanh(20*(v(phs) - v(phx)))

* Cint's plates forced apart by vint through a floating chain, their common mode left to the cell:
* none to 100.5 us, then +10 mV, -10 mV, +0.3 V and -0.3 V for two periods each, and -50 mV. Every
* step is taken just after a phs rise, and the hold copies it at the next. The chain lets go at 290 us
* through conductances of 1 S that fall to 1 pS.
vint vint 0 pwl(0 0 100.5u 0 100.6u 10m 140.5u 10m 140.6u -10m 180.5u -10m 180.6u 0.3 220.5u 0.3 220.6u -0.3
+ 260.5u -0.3 260.6u -50m)
vforce force 0 pwl(0 1 290u 1 290.01u 0)
bd1 d1 d1y i=v(d1,d1y)*(1e-12 + v(force))
vd1 d1y d1x dc 0 ac 0.5
ed1 d1x dmid vol='v(vint)/2'
ed2 dmid d2x vol='v(vint)/2'
vd2 d2x d2y dc 0 ac 0.5
bd2 d2y d2 i=v(d2y,d2)*(1e-12 + v(force))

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

* Cint with the hold capacitor, held at the operating point (cal high), from the differential
* admittance at 100 kHz, where the hold switches' R_on against the hold capacitor is negligible
op
ac lin 1 100k 100k
let c_int_pf = -1e12*imag(i(vd1))/(2*pi*100e3)
echo "c_int_pf = $&c_int_pf"

* Gm3 through CH4 into the forced plates, averaged over whole periods, and Gm4 one sample after
* each step. Then, with the plates let go from -50 mV, the sampled difference a period apart with no
* square wave and with one, for the leak across Cint and for Cint with the hold capacitor, whose
* charge is shared with Cint at every phs rise.
tran 10n 343u 0 200n
let i_int = i(vd1)
meas tran i3_plus avg i_int from=40u to=60u
meas tran i3_minus avg i_int from=60u to=80u
meas tran i3_zero avg i_int from=80u to=100u
let i_fold = i(vf1) - i(vf2)
meas tran i4_plus avg i_fold from=125u to=140u
meas tran i4_minus avg i_fold from=165u to=180u
meas tran i4_full_plus avg i_fold from=205u to=220u
meas tran i4_full_minus avg i_fold from=245u to=260u
let v_int = v(d1) - v(d2)
meas tran v_int_a find v_int at=302u
meas tran v_int_b find v_int at=322u
meas tran v_int_c find v_int at=342u
echo "i3_plus = $&i3_plus"
echo "i3_minus = $&i3_minus"
echo "i3_zero = $&i3_zero"
echo "i4_plus = $&i4_plus"
echo "i4_minus = $&i4_minus"
echo "i4_full_plus = $&i4_full_plus"
echo "i4_full_minus = $&i4_full_minus"
echo "v_int_a = $&v_int_a"
echo "v_int_b = $&v_int_b"
echo "v_int_c = $&v_int_c"
.endc
.end
