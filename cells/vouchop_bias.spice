* vouchop bias network
.subckt vouchop_bias ib vocm vbn vcn vcp vbt vbr pok vdd vss

* reference diode, ib drawn out of the pin
xmpb ib ib vdd vdd sg13_lv_pmos w=20u l=4u ng=2 as=3.4p ad=3.4p ps=22.8u pd=22.8u
* NMOS reference, 5 uA
xmpn vbn ib vdd vdd sg13_lv_pmos w=20u l=4u ng=2 as=3.4p ad=3.4p ps=22.8u pd=22.8u
xmnb vbn vbn vss vss sg13_lv_nmos w=16u l=4u ng=2 as=2.72p ad=2.72p ps=18.8u pd=18.8u

* NMOS cascode gate, a diode plus 5 uA in 63 kOhm of rppd
* The resistor's drop, about 0.3 V, sets the sinks' V_DS.
xmpc vcn ib vdd vdd sg13_lv_pmos w=20u l=4u ng=2 as=3.4p ad=3.4p ps=22.8u pd=22.8u
xmb6 vcd vcd vss vss sg13_lv_nmos w=14u l=4u ng=2 as=2.38p ad=2.38p ps=16.8u pd=16.8u
xrcn vcn vcd vss rppd w=0.5u l=122u

* PMOS cascode gate: narrow long diode from vdd
xmb3 vcp vcp vdd vdd sg13_lv_pmos w=2.4u l=5u as=0.816p ad=0.816p ps=5.48u pd=5.48u
xmnc vcp vbn vss vss sg13_lv_nmos w=16u l=4u ng=2 as=2.72p ad=2.72p ps=18.8u pd=18.8u

* trim DAC reference, the g_m of a quarter-size replica of the input pair times 40 mV
* The step is 2 I_unit/g_m1, so a unit current that follows g_m1 holds the step flat over
* temperature where a copy of ib would let it grow with g_m1's fall.
xmpt gr ib vdd vdd sg13_lv_pmos w=5u l=4u as=1.7p ad=1.7p ps=11.36u pd=11.36u
xrdv gr vocm vss rppd w=0.5u l=62u
xrt tr vbn vss vss sg13_lv_nmos w=16u l=4u ng=2 as=2.72p ad=2.72p ps=18.8u pd=18.8u
xr1 dr1 gr tr vss sg13_lv_nmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xr2 dr2 vocm tr vss sg13_lv_nmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* difference of the replica currents, both drains near a PMOS V_SG below vdd
xpa dr2 dr2 vdd vdd sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpb dr1 dr2 vdd vdd sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpc dr1 dr1 vdd vdd sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpd vbt dr1 vdd vdd sg13_lv_pmos w=2.4u l=4u as=0.816p ad=0.816p ps=5.48u pd=5.48u
xmnt vbt vbt vss vss sg13_lv_nmos w=32u l=16u ng=32 as=10.88p ad=10.88p ps=85.76u pd=85.76u

* pseudo-resistor reference for vouchop_capnet's replica sink, ib/4 into 32 unit widths
* Kept apart from vbt so that the feedback network's bias never waits on the replica loop.
xmpr vbr ib vdd vdd sg13_lv_pmos w=5u l=4u as=1.7p ad=1.7p ps=11.36u pd=11.36u
xmnr vbr vbr vss vss sg13_lv_nmos w=32u l=16u ng=32 as=10.88p ad=10.88p ps=85.76u pd=85.76u

* bias detector
* The copy wins over the weak pull-down only once ib flows, so pok stays low while the pin is open.
* The pull-down's current rises by 2.7 times from slow, hot and 1.14 V to fast, cold and 1.26 V,
* so it is sized for about 0.32 to 0.88 uA against the copy's 1.25 uA, and pok rises between 1.3
* and 3.5 uA of ib. It is two 20 um devices in series, since a single 40 um one left the whole
* part's operating point at ss_cold to ngspice's transient fallback.
xmpk pk ib vdd vdd sg13_lv_pmos w=5u l=4u as=1.7p ad=1.7p ps=11.36u pd=11.36u
xmnk1 pk vdd pkm vss sg13_lv_nmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmnk2 pkm vdd vss vss sg13_lv_nmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmi1p pkb pk vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmi1n pkb pk vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmi2p pok pkb vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmi2n pok pkb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* estimated wire load
cw1 ib vss 10f
cw2 vbn vss 10f
cw3 vcn vss 5f
cw4 vcp vss 5f
cw5 vbt vss 5f
cw11 vbr vss 5f
cw8 gr vss 2f
cw9 dr1 vss 2f
cw10 dr2 vss 2f
cw6 pk vss 2f
cw7 pok vss 2f
.ends vouchop_bias
