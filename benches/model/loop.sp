vouchop model: loop gain, feedback factor and held gain of the amplifier with its network

* include
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/vouchop_amp.spice

* supplies and references
vdd vdd 0 {vdd}
vocm vocm 0 0.6
iib ib 0 5u

* logic pins: amplifying, choppers straight, code at mid-scale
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
vrrl rrl 0 0

* input, 350 mV common mode through 1 kOhm
vip sp 0 dc 0.35 ac 0
vin sn 0 dc 0.35 ac 0
rsp sp inp 1k
rsn sn inn 1k

* loop broken at the OTA input joints
vjp gp_ota gp_net dc 0 ac 0.5
vjn gn_net gn_ota dc 0 ac 0.5

* DUT
xdut inp inn outp outn vocm ib clk_chop cal bal strobe trim5 trim4 trim3 trim2 trim1 trim0 trimh rrl cmp pok
+ gp_net gp_ota gn_net gn_ota vdd 0 vouchop_amp
cloadp outp 0 2p
cloadn outn 0 2p

.control
set num_threads=1
save outp outn gp_net gn_net gp_ota gn_ota
op

* loop gain and feedback factor at 10 kHz
ac lin 1 10k 10k
let tl = -(v(gp_net) - v(gn_net))/(v(gp_ota) - v(gn_ota))
let loop_re = real(tl)
let loop_im = imag(tl)
let beta = abs((v(gp_net) - v(gn_net))/(v(outp) - v(outn)))
echo "loop_re = $&loop_re"
echo "loop_im = $&loop_im"
echo "beta = $&beta"

* closed-loop response with the joints at zero
alter vjp acmag=0
alter vjn acmag=0
alter vip acmag=0.5
alter vin acmag=-0.5
ac dec 20 1 20k
let hcl = abs(v(outp) - v(outn))
meas ac gain_held find hcl at=10k
let hlow = gain_held/sqrt(2)
meas ac hp_hz when hcl=hlow rise=1
echo "gain_held = $&gain_held"
echo "hp_hz = $&hp_hz"
.endc
.end
