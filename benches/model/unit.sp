vouchop model: trim unit current at the fold nodes' level, codes 32 and 48

* include
.include @HEADER@
.include @NETLIST@

* supplies and references
vdd vdd 0 {vdd}
vocm vocm 0 0.6
iib ib 0 5u
xbias ib vocm vbn vcn vcp vbt vbr pok vdd 0 vouchop_bias

* two DACs, fold nodes held by ammeters
vt5 code5 0 {vdd}
vt4 code4 0 {vdd}
vlow low 0 0
xdaca a1 a2 code5 low low low low low low vbt vdd 0 vouchop_trimdac
xdacb b1 b2 code5 code4 low low low low low vbt vdd 0 vouchop_trimdac
va1 a1 0 0.84
va2 a2 0 0.84
vb1 b1 0 0.84
vb2 b2 0 0.84

.control
set num_threads=1

* trim[4] moves 16 units from f1 to f2, 32 units of difference current
op
let unit_na = 1e9*((i(vb1) - i(vb2)) - (i(va1) - i(va2)))/32
echo "unit_na = $&unit_na"
.endc
.end
