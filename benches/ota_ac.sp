vouchop OTA open-loop gain, follower closed at DC through 1 TH, choppers held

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
xdut inp inn outp outn vocm ib clk_chop cal bal strobe trim5 trim4 trim3 trim2 trim1 trim0 cmp pok
+ gp_net gp_ota gn_net gn_ota vdd 0 vouchop_amp
cloadp outp 0 2p
cloadn outn 0 2p

.control
set num_threads=1

* offset at the two codes either side of mid-scale
op
let vos_mid = v(gp_ota) - v(gn_ota)
set vos_mid = $&vos_mid
let hd1 = @n.xdut.xs1.xm3.nsg13_lv_pmos[vds] - @n.xdut.xs1.xm3.nsg13_lv_pmos[vdss]
let hd2 = @n.xdut.xs1.xm9.nsg13_lv_pmos[vds] - @n.xdut.xs1.xm9.nsg13_lv_pmos[vdss]
let hd3 = @n.xdut.xs1.xm5.nsg13_lv_nmos[vds] - @n.xdut.xs1.xm5.nsg13_lv_nmos[vdss]
let hd4 = @n.xdut.xs1.xm7.nsg13_lv_nmos[vds] - @n.xdut.xs1.xm7.nsg13_lv_nmos[vdss]
let fold_margin_mv = 1000*hd1
let pcas_margin_mv = 1000*hd2
let ncas_margin_mv = 1000*hd3
let sink_margin_mv = 1000*hd4
let o1_mv = 1000*v(xdut.o1)
echo "fold_margin_mv = $&fold_margin_mv"
echo "pcas_margin_mv = $&pcas_margin_mv"
echo "ncas_margin_mv = $&ncas_margin_mv"
echo "sink_margin_mv = $&sink_margin_mv"
echo "o1_mv = $&o1_mv"
alter vt5 dc=0
alter vt4 dc={vdd}
alter vt3 dc={vdd}
alter vt2 dc={vdd}
alter vt1 dc={vdd}
alter vt0 dc={vdd}
op
let vos_low = v(gp_ota) - v(gn_ota)
let lsb_mv = 1000*abs(vos_low - $vos_mid)
echo "lsb_mv = $&lsb_mv"

* open-loop response at mid-scale
alter vt5 dc={vdd}
alter vt4 dc=0
alter vt3 dc=0
alter vt2 dc=0
alter vt1 dc=0
alter vt0 dc=0
ac dec 20 1 1g
let ad = db(v(outp) - v(outn))
meas ac gain_db find ad at=10
meas ac ugf_hz when ad=0
echo "gain_db = $&gain_db"
echo "ugf_hz = $&ugf_hz"
.endc
.end
