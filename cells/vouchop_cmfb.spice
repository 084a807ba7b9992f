* vouchop common-mode feedback, differential difference pair
.subckt vouchop_cmfb outp outn vocm vcmfb vbn vdd vss

* tails, 5 uA each
xmta ta vbn vss vss sg13_lv_nmos w=16u l=4u ng=2 as=2.72p ad=2.72p ps=18.8u pd=18.8u
xmtb tb vbn vss vss sg13_lv_nmos w=16u l=4u ng=2 as=2.72p ad=2.72p ps=18.8u pd=18.8u

* pairs, outputs against vocm
* Narrow pairs keep the common-mode loop gain low, so its step overshoots 17 % at ss_cold rather than 30 %.
xma1 x outp ta vss sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xma2 y vocm ta vss sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmb1 x outn tb vss sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmb2 y vocm tb vss sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* loads
xmlx x x vdd vdd sg13_lv_pmos w=10u l=2u ng=2 as=1.7p ad=1.7p ps=11.4u pd=11.4u
xmly y y vdd vdd sg13_lv_pmos w=10u l=2u ng=2 as=1.7p ad=1.7p ps=11.4u pd=11.4u

* sink diode carries 2 I(y) - I(x)
* A rise of the output common mode lowers this current and so the sinks' gate, which lifts o1 and o2.
* With the outputs at ground it reaches 20 uA, so the sinks can outpull the fold sources and no second state exists.
xmm1 vcmfb y vdd vdd sg13_lv_pmos w=10u l=2u ng=2 as=1.7p ad=1.7p ps=11.4u pd=11.4u
xmm2 vcmfb y vdd vdd sg13_lv_pmos w=10u l=2u ng=2 as=1.7p ad=1.7p ps=11.4u pd=11.4u
xmmx xm x vdd vdd sg13_lv_pmos w=10u l=2u ng=2 as=1.7p ad=1.7p ps=11.4u pd=11.4u
xmxd xm xm vss vss sg13_lv_nmos w=16u l=4u ng=2 as=2.72p ad=2.72p ps=18.8u pd=18.8u
xmxs vcmfb xm vss vss sg13_lv_nmos w=16u l=4u ng=2 as=2.72p ad=2.72p ps=18.8u pd=18.8u
xmd vcmfb vcmfb vss vss sg13_lv_nmos w=32u l=4u ng=4 as=5.44p ad=5.44p ps=37.4u pd=37.4u

* estimated wire load
cw1 ta vss 3f
cw2 tb vss 3f
cw3 x vss 5f
cw4 y vss 5f
cw5 vcmfb vss 10f
cw6 xm vss 5f
.ends vouchop_cmfb
