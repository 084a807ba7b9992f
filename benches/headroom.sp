vouchop first-stage headroom around o1, choppers held, trim at mid-scale

* include
.include $ROOT/cells/vouchop_bias.spice
.include $ROOT/cells/vouchop_phases.spice
.include $ROOT/cells/vouchop_chopper.spice
.include $ROOT/cells/vouchop_capnet.spice
.include $ROOT/cells/vouchop_stage1.spice
.include $ROOT/cells/vouchop_trimdac.spice
.include $ROOT/cells/vouchop_stage2.spice
.include $ROOT/cells/vouchop_cmfb.spice
.include $ROOT/cells/vouchop_latch.spice
.include $ROOT/cells/vouchop_rrl.spice
.include $ROOT/cells/vouchop_amp.spice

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
vrrl rrl 0 0
vip inp 0 0.35
vin inn 0 0.35

* follower at DC only
* The bench holds the input common mode at vocm and feeds back only the output difference.
efp fp 0 vol='v(vocm) - (v(outp) - v(outn))/2'
efn fn 0 vol='v(vocm) + (v(outp) - v(outn))/2'
lfp fp gp_ota 1T
lfn fn gn_ota 1T
vap ap 0 dc 0 ac 0.5
van an 0 dc 0 ac -0.5
cap ap gp_ota 1
can an gn_ota 1

* DUT
xdut inp inn outp outn vocm ib clk_chop cal bal strobe trim5 trim4 trim3 trim2 trim1 trim0 trimh rrl cmp pok
+ gp_net gp_ota gn_net gn_ota vdd 0 vouchop_amp
cloadp outp 0 2p
cloadn outn 0 2p

.control
set num_threads=1

* V_DS above V_DSAT below and above o1
op
let fold = @n.xdut.xs1.xm3.nsg13_lv_pmos[vds] - @n.xdut.xs1.xm3.nsg13_lv_pmos[vdss]
let pcas = @n.xdut.xs1.xm9.nsg13_lv_pmos[vds] - @n.xdut.xs1.xm9.nsg13_lv_pmos[vdss]
let ncas = @n.xdut.xs1.xm5.nsg13_lv_nmos[vds] - @n.xdut.xs1.xm5.nsg13_lv_nmos[vdss]
let sink = @n.xdut.xs1.xm7.nsg13_lv_nmos[vds] - @n.xdut.xs1.xm7.nsg13_lv_nmos[vdss]
let fold_margin_mv = 1000*fold
let pcas_margin_mv = 1000*pcas
let ncas_margin_mv = 1000*ncas
let sink_margin_mv = 1000*sink
let o1_mv = 1000*v(xdut.o1)
echo "fold_margin_mv = $&fold_margin_mv"
echo "pcas_margin_mv = $&pcas_margin_mv"
echo "ncas_margin_mv = $&ncas_margin_mv"
echo "sink_margin_mv = $&sink_margin_mv"
echo "o1_mv = $&o1_mv"
.endc
.end
