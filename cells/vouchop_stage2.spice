* vouchop second stage, Miller-compensated common source
.subckt vouchop_stage2 g1 g2 outp outn bal vbp vdd vss

* common-source pair, its VGS sets o1 and o2
* At 20 uA this size sits near 0.5 V with almost no temperature drift, midway in the o1 window.
xm11 outp g1 vss vss sg13_lv_nmos w=1.6u l=1u as=0.544p ad=0.544p ps=3.88u pd=3.88u
xm12 outn g2 vss vss sg13_lv_nmos w=1.6u l=1u as=0.544p ad=0.544p ps=3.88u pd=3.88u

* current sources, 4x the reference
xm13 outp vbp vdd vdd sg13_lv_pmos w=80u l=4u ng=8 as=13.6p ad=13.6p ps=94.8u pd=94.8u
xm14 outn vbp vdd vdd sg13_lv_pmos w=80u l=4u ng=8 as=13.6p ad=13.6p ps=94.8u pd=94.8u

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
