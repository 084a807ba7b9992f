* vouchop chopper phase generator with calibration sequencing

.subckt vouchop_phases clk_chop cal phs phx c1_aa c1_bb c1_ab c1_ba tie part ch3s ch3x vdd vss

* clock input
* small logic devices here and below, the loads are a few fF
xclkn_n clkn clk_chop vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xclkn_p clkn clk_chop vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* calibration input
xcaln_n caln cal vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcaln_p caln cal vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xcal0_n cal0 caln vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcal0_p cal0 caln vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* calibration delay, first step
* L = 2u starves the stage so the 6 x 6 um MIM sets 4 ns rising and 8 ns falling, with little spread over corners
xslow1_n slow1 cal0 vss vss sg13_lv_nmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xslow1_p slow1 cal0 vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xslow1_c slow1 vss cap_cmim w=6u l=6u
xtap1_n tap1 slow1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtap1_p tap1 slow1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* calibration delay, second step
* same stage as the first step
xslow2_n slow2 tap1 vss vss sg13_lv_nmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xslow2_p slow2 tap1 vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xslow2_c slow2 vss cap_cmim w=6u l=6u
xtap2_n tap2 slow2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtap2_p tap2 slow2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* calibration delay, third step
* same stage as the first step
xslow3_n slow3 tap2 vss vss sg13_lv_nmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xslow3_p slow3 tap2 vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xslow3_c slow3 vss cap_cmim w=6u l=6u
xtap3_n tap3 slow3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtap3_p tap3 slow3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* tie, high only while both cal and tap3 are high, so it rises last and falls first
xtie_na tie_n cal0 tie_mid vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xtie_nb tie_mid tap3 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xtie_pa tie_n cal0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xtie_pb tie_n tap3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* driver sized for four 1 x 1 um switch gates
xtie_n tie tie_n vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xtie_p tie tie_n vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u

* part, high while either cal or tap3 is high, so it rises first and falls last
xpart_na part_n cal0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpart_nb part_n tap3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpart_pa part_mid cal0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpart_pb part_n tap3 part_mid vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* driver sized for six 1 x 1 um switch gates
xpart_n part part_n vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpart_p part part_n vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u

* CH1 crossed hold, high from tap2 rising to tap1 falling
xcross_na cross_cal_n tap1 cross_mid vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xcross_nb cross_mid tap2 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xcross_pa cross_cal_n tap1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xcross_pb cross_cal_n tap2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* CH1 straight block, high from tap1 rising to tap2 falling
xblock_na block_n tap1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xblock_nb block_n tap2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xblock_pa block_mid tap1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xblock_pb block_n tap2 block_mid vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xblock_n block block_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xblock_p block block_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* straight request, clk_chop or part
xreq_na req clkn req_mid vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xreq_nb req_mid part_n vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xreq_pa req clkn vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xreq_pb req part_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xreqn_n req_n req vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xreqn_p req_n req vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* straight phase gate, waits for the delayed crossed phase to fall
xsgate_na sgate req_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsgate_nb sgate phx_late vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsgate_pa sgate_mid req_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsgate_pb sgate phx_late sgate_mid vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xphs_n_n phs_n sgate vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xphs_n_p phs_n sgate vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u

* crossed phase gate, waits for the delayed straight phase to fall
xxgate_na xgate req vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xxgate_nb xgate phs_late vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xxgate_pa xgate_mid req vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xxgate_pb xgate phs_late xgate_mid vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xphx_n_n phx_n xgate vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xphx_n_p phx_n xgate vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u

* CH2 and CH3 drivers
* sized for four 0.5 x 1 um switch gates, the delay stage and wire
xphs_n phs phs_n vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xphs_p phs phs_n vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
* same as the phs driver
xphx_n phx phx_n vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xphx_p phx phx_n vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u

* dead-time delay on phs
* same stage as the calibration delay, its slow falling edge sets the 7 to 10 ns dead time
xphs_slow_n phs_slow phs vss vss sg13_lv_nmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xphs_slow_p phs_slow phs vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xphs_slow_c phs_slow vss cap_cmim w=6u l=6u
xphs_late_n phs_late phs_slow vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xphs_late_p phs_late phs_slow vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* dead-time delay on phx
* same stage as the calibration delay
xphx_slow_n phx_slow phx vss vss sg13_lv_nmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xphx_slow_p phx_slow phx vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xphx_slow_c phx_slow vss cap_cmim w=6u l=6u
xphx_late_n phx_late phx_slow vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xphx_late_p phx_late phx_slow vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* CH1 straight gates
* c1_aa is the same NOR as c1_bb with its second input held low, so that both plates of Cin
* reconnect together. A plain inverter closed its switch about 1 ns sooner, and the 67 mV that
* the opening switches take from the floating plates came back to one plate first.
xc1_aa_na c1_aa phs_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xc1_aa_nb c1_aa vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xc1_aa_pa c1_aa_mid phs_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xc1_aa_pb c1_aa vss c1_aa_mid vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xc1_bb_na c1_bb phs_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xc1_bb_nb c1_bb block vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xc1_bb_pa c1_bb_mid phs_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xc1_bb_pb c1_bb block c1_bb_mid vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* CH1 crossed gates
xc1_ab_na c1_ab phx_n c1_ab_mid vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xc1_ab_nb c1_ab_mid cross_cal_n vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xc1_ab_pa c1_ab phx_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xc1_ab_pb c1_ab cross_cal_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* c1_ba is the same NAND as c1_ab with its second input held high
xc1_ba_na c1_ba phx_n c1_ba_mid vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xc1_ba_nb c1_ba_mid vdd vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xc1_ba_pa c1_ba phx_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xc1_ba_pb c1_ba vdd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* CH3 gates, each on while the other phase is low
* CH3 closes both pairs through the dead time instead of opening them, so o1 and o2 never float.
* Left open, they ran to 145 mV apart on the first stage's response to the edge and dumped that
* onto g1 and g2 when the switches closed.
xch3s_n ch3s phx vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xch3s_p ch3s phx vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xch3x_n ch3x phs vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xch3x_p ch3x phs vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u

* estimated wire load
cw_clkn clkn vss 2f
cw_caln caln vss 2f
cw_cal0 cal0 vss 2f
cw_slow1 slow1 vss 2f
cw_tap1 tap1 vss 2f
cw_slow2 slow2 vss 2f
cw_tap2 tap2 vss 2f
cw_slow3 slow3 vss 2f
cw_tap3 tap3 vss 2f
cw_tie_n tie_n vss 2f
cw_tie_mid tie_mid vss 1f
cw_part_n part_n vss 2f
cw_part_mid part_mid vss 1f
cw_cross_cal_n cross_cal_n vss 2f
cw_cross_mid cross_mid vss 1f
cw_block_n block_n vss 2f
cw_block_mid block_mid vss 1f
cw_block block vss 2f
cw_req req vss 2f
cw_req_mid req_mid vss 1f
cw_req_n req_n vss 2f
cw_sgate sgate vss 2f
cw_sgate_mid sgate_mid vss 1f
cw_xgate xgate vss 2f
cw_xgate_mid xgate_mid vss 1f
cw_phs_n phs_n vss 2f
cw_phx_n phx_n vss 2f
cw_phs_slow phs_slow vss 2f
cw_phs_late phs_late vss 2f
cw_phx_slow phx_slow vss 2f
cw_phx_late phx_late vss 2f
cw_c1_bb_mid c1_bb_mid vss 1f
cw_c1_ab_mid c1_ab_mid vss 1f
cw_c1_aa_mid c1_aa_mid vss 1f
cw_c1_ba_mid c1_ba_mid vss 1f
cw_phs phs vss 2f
cw_phx phx vss 2f
cw_c1_aa c1_aa vss 2f
cw_c1_bb c1_bb vss 2f
cw_c1_ab c1_ab vss 2f
cw_c1_ba c1_ba vss 2f
cw_tie tie vss 2f
cw_part part vss 2f
cw_ch3s ch3s vss 2f
cw_ch3x ch3x vss 2f

.ends vouchop_phases
