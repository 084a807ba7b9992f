vouchop input-referred noise, choppers held
* ngspice has no periodic noise analysis, so this .noise with the choppers held is an estimate.

* include
.include $ROOT/cells/vouchop_amp.spice
.include $ROOT/cells/vouchop.spice

* supplies and references
vdd vdd 0 {vdd}
vocm vocm 0 0.6
iib ib 0 5u

* logic pins: amplifying, choppers straight
vclk clk_chop 0 {vdd}
vcal cal 0 0
vbal bal 0 0
vstb strobe 0 0
vt5 trim5 0 {vdd}
vt4 trim4 0 0
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
vth trimh 0 {vdd}
* loop held at its null with Gm4 biased, which gives Cint a DC path and keeps Gm4's noise
vrrl rrl 0 0

* input at 350 mV through 1 kOhm
vip sp 0 dc 0.35 ac 1
vin sn 0 0.35
rsp sp inp 1k
rsn sn inn 1k

* DUT
xdut inp inn outp outn vocm ib clk_chop cal bal strobe trim5 trim4 trim3 trim2 trim1 trim0 trimh rrl cmp pok vdd 0 vouchop
cloadp outp 0 2p
cloadn outn 0 2p

.control
set num_threads=1
noise v(outp,outn) vip lin 1 50k 50k
setplot noise1
let vn_50k_nv = 1e9*inoise_spectrum
echo "vn_50k_nv = $&vn_50k_nv"
.endc
.end
