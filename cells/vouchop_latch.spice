* vouchop strobed comparator with result latch

.subckt vouchop_latch inp inn strobe cmp vdd vss

* tail switch
* wide enough that the pair, not the tail, sets the decision current
xtail tail strobe vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* input pair
* 2 um2 per device holds the pair's offset near 4 mV sigma, and L = 1u lowers Vt for a 0.3 V common mode
xinp fp inp tail vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* matches xinp
xinn fn inn tail vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* regenerative pair
* 0.5 um2 per device, its offset is divided by the gain of the input phase
xlatch_nl outn outp fp vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* matches xlatch_nl
xlatch_nr outp outn fn vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* same area as the NMOS half
xlatch_pl outn outp vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* matches xlatch_pl
xlatch_pr outp outn vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* precharge while strobe is low
* all four nodes return to vdd so no decision is remembered
* small devices, the 15 us low time leaves ample margin
xpre_outn outn strobe vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpre_outp outp strobe vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpre_fp fp strobe vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpre_fn fn strobe vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* set and reset detectors
* long NMOS against a weak long PMOS trips near 0.3 to 0.4 V, under the 0.55 V that the winning side dips to
xset_n set outn vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xset_p set outn vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* matches the set detector
xrst_n rst outp vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrst_p rst outp vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* result latch, two cross-coupled NOR gates
* small logic devices, the loads are a few fF
xq_na q rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xq_nb q qb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xq_pa q_mid rst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xq_pb q qb q_mid vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xqb_na qb set vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xqb_nb qb q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xqb_pa qb_mid set vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xqb_pb qb q qb_mid vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output buffer
xcmp_n cmp qb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcmp_p cmp qb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* estimated wire load
cw_tail tail vss 2f
cw_fp fp vss 2f
cw_fn fn vss 2f
cw_outp outp vss 2f
cw_outn outn vss 2f
cw_set set vss 2f
cw_rst rst vss 2f
cw_q q vss 2f
cw_qb qb vss 2f
cw_q_mid q_mid vss 1f
cw_qb_mid qb_mid vss 1f
cw_cmp cmp vss 2f

.ends vouchop_latch
