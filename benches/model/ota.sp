vouchop model: OTA follower at the trim codes the model needs, DC gain and output resistance

* include
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/vouchop_amp.spice

* supplies and references
vdd vdd 0 {vdd}
vocm vocm 0 0.6
iib ib 0 5u

* logic pins: amplifying, choppers straight
vclk clk_chop 0 {vdd}
vcal cal 0 0
vbal bal 0 0
vstb strobe 0 0
* One swept path voltage walks the code through 32, 33, 34, 36, 40, 48, 32, 31 and 32, then moves the
* half unit to its calibration side. The bits move linearly between codes in five sweep points, so
* that each point starts from its neighbour's solution (doc/failures/ota_ac_convergence.md). Every
* table ends with a flat knot, because ngspice's pwl carries the last slope on past its last knot.
vpath path 0 0
bt5 trim5 0 v={vdd}*pwl(v(path), 0, 1, 6, 1, 7, 0, 8, 1, 10, 1)
bt4 trim4 0 v={vdd}*pwl(v(path), 0, 0, 4, 0, 5, 1, 6, 0, 7, 1, 8, 0, 10, 0)
bt3 trim3 0 v={vdd}*pwl(v(path), 0, 0, 3, 0, 4, 1, 5, 0, 6, 0, 7, 1, 8, 0, 10, 0)
bt2 trim2 0 v={vdd}*pwl(v(path), 0, 0, 2, 0, 3, 1, 4, 0, 6, 0, 7, 1, 8, 0, 10, 0)
bt1 trim1 0 v={vdd}*pwl(v(path), 0, 0, 1, 0, 2, 1, 3, 0, 6, 0, 7, 1, 8, 0, 10, 0)
bt0 trim0 0 v={vdd}*pwl(v(path), 0, 0, 1, 1, 2, 0, 6, 0, 7, 1, 8, 0, 10, 0)
bth trimh 0 v={vdd}*pwl(v(path), 0, 1, 8, 1, 9, 0, 10, 0)
vrrl rrl 0 0
vip inp 0 0.35
vin inn 0 0.35

* follower at DC only, input common mode at vocm
efp fp 0 vol='v(vocm) - (v(outp) - v(outn))/2'
efn fn 0 vol='v(vocm) + (v(outp) - v(outn))/2'
lfp fp gp_ota 1T
lfn fn gn_ota 1T
vap ap 0 dc 0 ac 0.5
van an 0 dc 0 ac -0.5
cap ap gp_ota 1
can an gn_ota 1

* output probe, 1 A differential in the second AC run
iout outn outp dc 0 ac 0

* DUT
xdut inp inn outp outn vocm ib clk_chop cal bal strobe trim5 trim4 trim3 trim2 trim1 trim0 trimh rrl cmp pok
+ gp_net gp_ota gn_net gn_ota vdd 0 vouchop_amp
cloadp outp 0 2p
cloadn outn 0 2p

.control
set num_threads=1

* offset referred to the input, v(gn_ota) - v(gp_ota), five points from one code to the next
dc vpath 0 9.01 0.2
let vos = 1000*(v(gn_ota) - v(gp_ota))
let vos_c32_mv = vos[0]
let vos_c33_mv = vos[5]
let vos_c34_mv = vos[10]
let vos_c36_mv = vos[15]
let vos_c40_mv = vos[20]
let vos_c48_mv = vos[25]
let vos_return_mv = vos[30]
let vos_c31_mv = vos[35]
let vos_c32_h0_mv = vos[45]
echo "vos_c31_mv = $&vos_c31_mv"
echo "vos_c32_mv = $&vos_c32_mv"
echo "vos_c33_mv = $&vos_c33_mv"
echo "vos_c34_mv = $&vos_c34_mv"
echo "vos_c36_mv = $&vos_c36_mv"
echo "vos_c40_mv = $&vos_c40_mv"
echo "vos_c48_mv = $&vos_c48_mv"
echo "vos_return_mv = $&vos_return_mv"
echo "vos_c32_h0_mv = $&vos_c32_h0_mv"

* open-loop gain at mid-scale, 10 Hz
ac lin 1 10 10
let a0 = abs(v(outp) - v(outn))
echo "a0 = $&a0"

* output conductance of one side at 1 MHz, inputs at AC ground, the loads' susceptance left out
alter vap acmag=0
alter van acmag=0
alter iout acmag=1
ac lin 1 1meg 1meg
let gout = real(2/(v(outp) - v(outn)))
echo "gout = $&gout"
.endc
.end
