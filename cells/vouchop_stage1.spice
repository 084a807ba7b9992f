* vouchop first stage, NMOS-input folded cascode
.subckt vouchop_stage1 gp gn o1 o2 f1 f2 vbn vbp vcn vcp vcmfb vdd vss

* tail, 4x the 5 uA reference
xmt t vbn vss vss sg13_lv_nmos w=64u l=4u ng=8 as=10.88p ad=10.88p ps=74.8u pd=74.8u

* input pair, wide for gm, only 10 um2 to limit gate current
* Chopping removes its 1/f noise and the trim its offset, so a small gate area costs little.
xm1 f1 gp t vss sg13_lv_nmos w=20u l=0.5u ng=4 as=3.4p ad=3.4p ps=24u pd=24u
xm2 f2 gn t vss sg13_lv_nmos w=20u l=0.5u ng=4 as=3.4p ad=3.4p ps=24u pd=24u

* folding sources, 20 uA, long for low noise
* The cascode branches carry 8.6 uA, not the 5 uA of a leaner fold, so the CMFB corrects a smaller share of its current at the corners.
xm3 f1 vbp vdd vdd sg13_lv_pmos w=80u l=4u ng=8 as=13.6p ad=13.6p ps=94.8u pd=94.8u
xm4 f2 vbp vdd vdd sg13_lv_pmos w=80u l=4u ng=8 as=13.6p ad=13.6p ps=94.8u pd=94.8u

* PMOS cascodes
xm9 o1 vcp f1 vdd sg13_lv_pmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xm10 o2 vcp f2 vdd sg13_lv_pmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u

* NMOS cascodes, weak inversion to leave room under o1
xm5 o1 vcn s1 vss sg13_lv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm6 o2 vcn s2 vss sg13_lv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* sinks set by the CMFB, 7/4 of its diode
* The fold sources' 20 uA less 10 uA for the pair and 1.3 uA for the trim DAC at mid-scale leaves 8.7 uA.
xm7 s1 vcmfb vss vss sg13_lv_nmos w=54u l=4u ng=9 as=9.18p ad=9.18p ps=66.2u pd=66.2u
xm8 s2 vcmfb vss vss sg13_lv_nmos w=54u l=4u ng=9 as=9.18p ad=9.18p ps=66.2u pd=66.2u
.ends vouchop_stage1
