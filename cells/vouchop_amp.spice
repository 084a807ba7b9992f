* vouchop amplifier, every block and the wiring, OTA input joints brought out
.subckt vouchop_amp inp inn outp outn vocm ib clk_chop cal bal strobe
+ trim5 trim4 trim3 trim2 trim1 trim0 trimh rrl cmp pok gp_net gp_ota gn_net gn_ota vdd vss

* bias and phases
xbias ib vocm vbn vcn vcp vbt vbr pok vdd vss vouchop_bias
xphase clk_chop cal phs phx c1_aa c1_bb c1_ab c1_ba tie part ch3s ch3x vdd vss vouchop_phases

* input chopper and feedback network
* One quad with the 1 kOhm source gives the Cin plates a time constant near 90 ns, which the
* series resistors in vouchop_capnet match on the Cfb plates. Four quads settled the input in
* 30 ns, well before the feedback charge, and left a spike at the outputs on every edge.
xch1a inp inn cinp cinn c1_aa c1_bb c1_ab c1_ba vss vouchop_chopper
xnet cinp cinn gp_net gn_net outp outn fop fon ch2p ch2n vocm tie part vbr vdd vss vouchop_capnet
* CH2 as four quads, so that its own resistance stays small against the series resistors and
* changes the feedback time constant little with the output level.
xch2a fop fon ch2p ch2n phs phs phx phx vss vouchop_chopper
xch2b fop fon ch2p ch2n phs phs phx phx vss vouchop_chopper
xch2c fop fon ch2p ch2n phs phs phx phx vss vouchop_chopper
xch2d fop fon ch2p ch2n phs phs phx phx vss vouchop_chopper

* first stage and trim
xs1 gp_ota gn_ota o1 o2 f1 f2 vbn ib vcn vcp vcmfb vdd vss vouchop_stage1
xdac f1 f2 trim5 trim4 trim3 trim2 trim1 trim0 trimh vbt vdd vss vouchop_trimdac

* demodulator and second stage
xch3 o1 o2 g1 g2 ch3s ch3s ch3x ch3x vss vouchop_chopper
xs2 g1 g2 outp outn bal ib vdd vss vouchop_stage2
xcm outp outn vocm vcmfb vbn vdd vss vouchop_cmfb

* comparator
xlat outp outn strobe cmp vdd vss vouchop_latch

* ripple-reduction loop
xch4 s1 s2 d1 d2 ch3s ch3s ch3x ch3x vss vouchop_chopper
xrrl outp outn s1 s2 d1 d2 f1 f2 cal rrl clk_chop phs phx vbt vbn vdd vss vouchop_rrl

* estimated wire load
cw1 gp_ota vss 10f
cw2 gn_ota vss 10f
cw3 o1 vss 10f
cw4 o2 vss 10f
cw5 g1 vss 10f
cw6 g2 vss 10f
cw7 outp vss 20f
cw8 outn vss 20f
cw9 ch2p vss 10f
cw10 ch2n vss 10f
cw11 cinp vss 20f
cw12 cinn vss 20f
cw13 phs vss 20f
cw14 phx vss 20f
cw15 s1 vss 5f
cw16 s2 vss 5f
cw17 d1 vss 10f
cw18 d2 vss 10f
.ends vouchop_amp
