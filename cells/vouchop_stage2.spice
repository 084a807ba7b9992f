* vouchop second stage, Miller-compensated common source
.subckt vouchop_stage2 g1 g2 outp outn bal vbp vdd vss

* common-source pair, its VGS sets o1 and o2
* At 25 uA this size holds o1 between 0.52 and 0.60 V over the corners, which leaves the cascode
* and sink beneath it 100 mV above saturation when fast and hot.
xm11 outp g1 vss vss sg13_lv_nmos w=1.6u l=1u as=0.544p ad=0.544p ps=3.88u pd=3.88u
xm12 outn g2 vss vss sg13_lv_nmos w=1.6u l=1u as=0.544p ad=0.544p ps=3.88u pd=3.88u

* current sources, 5x the reference
xm13 outp vbp vdd vdd sg13_lv_pmos w=100u l=4u ng=10 as=17p ad=17p ps=118u pd=118u
xm14 outn vbp vdd vdd sg13_lv_pmos w=100u l=4u ng=10 as=17p ad=17p ps=118u pd=118u

* Miller capacitors and nulling resistors
* 12 pF keeps the common-mode loop, whose CMFB has three times the usual gain, well below the output pole.
xcc1 outp z1 cap_cmim w=90u l=90u
xcc2 outn z2 cap_cmim w=90u l=90u
xrz1 z1 g1 vss rppd w=0.5u l=29u
xrz2 z2 g2 vss rppd w=0.5u l=29u

* balance: outputs together and gates together
* Shorting both pairs, rather than g1 to g2 alone, starts each trial near zero instead of at A2 times the stage's own offset.
xb1 outp bal outn vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb2 g1 bal g2 vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* estimated wire load
cw1 g1 vss 5f
cw2 g2 vss 5f
cw3 outp vss 10f
cw4 outn vss 10f
cw5 z1 vss 5f
cw6 z2 vss 5f
.ends vouchop_stage2
