vouchop chopper bench: on-resistance, routing, leakage and charge injection

.option method=gear reltol=1e-4

* supply and gate levels
vsup sup 0 {vdd}
ron_gate sup on 100
roff_gate 0 off 100

* common-mode level and a 10 mV difference across it
vcm cm 0 0.6
vhi hi cm 5m
vlo lo cm -5m

* one switch closed in each copy, outputs held at cm through ammeters
xaa hi lo ya1 yb1 on off off off 0 vouchop_chopper
vya1 ya1 cm 0
vyb1 yb1 cm 0
xbb hi lo ya2 yb2 off on off off 0 vouchop_chopper
vya2 ya2 cm 0
vyb2 yb2 cm 0
xab hi lo ya3 yb3 off off on off 0 vouchop_chopper
vya3 ya3 cm 0
vyb3 yb3 cm 0
xba hi lo ya4 yb4 off off off on 0 vouchop_chopper
vya4 ya4 cm 0
vyb4 yb4 cm 0

* all open, 0.3 V across
vtop top 0 0.75
vbottom bottom 0 0.45
xoff top top ya5 yb5 off off off off 0 vouchop_chopper
vya5 ya5 bottom 0
vyb5 yb5 bottom 0

* straight pair opening onto the 150 fF feedback capacitors
vsig sig 0 0.6
rsa sig a6 1k
rsb sig b6 1k
vclk clk0 0 pulse({vdd} 0 100n 2n 2n 1u 2u)
rclk clk0 clk 100
xinj a6 b6 ya6 yb6 clk clk off off 0 vouchop_chopper
cfa ya6 0 150f
cfb yb6 0 150f

.control
set num_threads=1
save i(vya1) i(vyb1) i(vya2) i(vyb2) i(vya3) i(vyb3) i(vya4) i(vyb4) i(vya5) i(vyb5) v(ya6) v(yb6)

* CH1 input level
alter vcm dc = 0.35
op
compose ron values 5m/abs(i(vya1)) 5m/abs(i(vyb2)) 5m/abs(i(vyb3)) 5m/abs(i(vya4))
let worst = vecmax(ron) / 1k
echo "ron_350_kohm = $&worst"

* CH3 level
alter vcm dc = 0.5
op
compose ron values 5m/abs(i(vya1)) 5m/abs(i(vyb2)) 5m/abs(i(vyb3)) 5m/abs(i(vya4))
let worst = vecmax(ron) / 1k
echo "ron_500_kohm = $&worst"

* CH2 common mode
alter vcm dc = 0.6
op
compose ron values 5m/abs(i(vya1)) 5m/abs(i(vyb2)) 5m/abs(i(vyb3)) 5m/abs(i(vya4))
let worst = vecmax(ron) / 1k
echo "ron_kohm = $&worst"

* each closed switch reaches only its own output
compose wanted values abs(i(vya1)) abs(i(vyb2)) abs(i(vyb3)) abs(i(vya4))
compose stray values abs(i(vyb1)) abs(i(vya2)) abs(i(vya3)) abs(i(vyb4))
let routes_ok = vecmin(wanted) gt 100 * vecmax(stray)
echo "routes_ok = $&routes_ok"

* two open switches feed each output
compose leak values abs(i(vya5))/2 abs(i(vyb5))/2
let ioff_pa = vecmax(leak) / 1p
echo "ioff_pa = $&ioff_pa"

* top of the CH2 swing
alter vcm dc = 0.75
op
compose ron values 5m/abs(i(vya1)) 5m/abs(i(vyb2)) 5m/abs(i(vyb3)) 5m/abs(i(vya4))
let worst = vecmax(ron) / 1k
echo "ron_750_kohm = $&worst"

* charge left on a feedback capacitor at turn-off
tran 0.1n 400n
let ya_closed_v = -999
let ya_open_v = -999
meas tran ya_closed_v find v(ya6) at=95n > /dev/null
meas tran ya_open_v find v(ya6) at=350n > /dev/null
if (ya_closed_v lt -900) or (ya_open_v lt -900)
  echo "error: charge injection measures failed"
else
  let qinj_fc = (ya_closed_v - ya_open_v) * 152f / 1f
  let pedestal_mv = (ya_closed_v - ya_open_v) * 1000
  echo "qinj_fc = $&qinj_fc"
  echo "pedestal_mv = $&pedestal_mv"
end
.endc
.end
