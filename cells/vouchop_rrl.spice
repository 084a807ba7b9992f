* vouchop ripple-reduction loop: sense, integrator with hold, correction into the fold nodes
.subckt vouchop_rrl outp outn s1 s2 d1 d2 f1 f2 cal rrl phs phx vbt vbn vdd vss

* sense capacitors
* 0.25 pF each, an eighth more load on the outputs, and still several times the Gm3 gates
xcs1 outp a1 cap_cmim w=13u l=13u
xcs2 outn a2 cap_cmim w=13u l=13u

* sense ties, closed while held and in the dead time before each phs rise
* The Gm3 gates then follow the output difference since the end of the last phx half. That
* level cancels in CH4, and a signal step leaves Gm3 out of its range for one period at most.
xta a1 tieg vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtb a2 tieg vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* PMOS reference, a 1/20 copy of the 5 uA diode
xbn vp vbn vss vss sg13_lv_nmos w=0.8u l=4u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xbp vp vp vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* sense transconductor Gm3, PMOS pair and sinks, 0.1 uA a side into CH4
xg3t t3 vp vdd vdd sg13_lv_pmos w=0.8u l=4u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xg3a s1 a1 t3 vdd sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xg3b s2 a2 t3 vdd sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xg3sa s1 vbn vss vss sg13_lv_nmos w=0.8u l=5u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xg3sb s2 vbn vss vss sg13_lv_nmos w=0.8u l=5u as=0.272p ad=0.272p ps=2.28u pd=2.28u

* cascodes from CH4 to Cint, with cascoded PMOS loads
* CH4 swaps s1 and s2 twice a period, so any capacitance on its nodes acts as a switched
* resistor across whatever it connects. Here it sees the cascode sources, whose difference is
* only the signal current over g_m, and Cint keeps its charge.
xg3ca i1 vcn3 d1 vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xg3cb i2 vcn3 d2 vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xg3pa i1 vcp3 l1 vdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xg3pb i2 vcp3 l2 vdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xg3la l1 cmp vdd vdd sg13_lv_pmos w=0.8u l=4u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xg3lb l2 cmp vdd vdd sg13_lv_pmos w=0.8u l=4u as=0.272p ad=0.272p ps=2.28u pd=2.28u

* cascode gates, each a diode over a narrow device in triode that sets about 0.15 V below it
xcnf vcn3 vp vdd vdd sg13_lv_pmos w=0.4u l=4u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xcnr vcn3 vcn3 q3 vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcnq q3 vcn3 vss vss sg13_lv_nmos w=0.15u l=12u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcpf vcp3 vbn vss vss sg13_lv_nmos w=0.4u l=5u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xcpr vcp3 vcp3 q4 vdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcpq q4 vcp3 vdd vdd sg13_lv_pmos w=0.15u l=12u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* integrator level, a long NMOS diode under a long PMOS diode, near the middle of the supply
* The cascodes below Cint need 0.15 V of V_DS above the 0.15 V cascode sources, and the Gm4
* tails 0.12 V under the Gm4 gates, so a fixed middle level suits both ends of the range where
* a level built from NMOS thresholds fell to 0.24 V fast and hot.
xvrn vref vref vss vss sg13_lv_nmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xvrp vref vref vdd vdd sg13_lv_pmos w=0.45u l=20u as=0.153p ad=0.153p ps=1.5u pd=1.5u

* integrator common mode held at vref
* A difference-difference pair, so it loads neither side of Cint.
xcta ca vbn vss vss sg13_lv_nmos w=0.4u l=5u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xctb cb vbn vss vss sg13_lv_nmos w=0.4u l=5u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xca1 vdd i1 ca vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xca2 cmp vref ca vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcb1 vdd i2 cb vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcb2 cmp vref cb vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcmd cmp cmp vdd vdd sg13_lv_pmos w=0.8u l=4u as=0.272p ad=0.272p ps=2.28u pd=2.28u

* integrating capacitor, 3 pF, which with Gm3 and Gm4 puts tau near 35 us at tt
xcint i1 i2 cap_cmim w=45u l=45u
* small grounded halves keep the common-mode loop well damped
xcd1 i1 vss cap_cmim w=8u l=8u
xcd2 i2 vss cap_cmim w=8u l=8u

* null, held while cal is high, while rrl is low and until the release
* Both plates go to vref. Transmission gates, since vref sits near 0.5 V.
xnd1 i1 hold vref vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnd1p i1 run vref vdd sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnd2 i2 hold vref vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnd2p i2 run vref vdd sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* hold capacitor, sampled once per period on the phs rise
* Gm3's own offset leaves a triangle on Cint that is the same at every phs rise, so Gm4 never sees it.
xsa h1 samp i1 vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsap h1 sampn i1 vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsb h2 samp i2 vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsbp h2 sampn i2 vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xch h1 h2 cap_cmim w=14u l=14u

* correction transconductor Gm4 into the fold nodes
* Eight trim units of tail, about 0.25 uA, steer some 1.4 mV referred to the input at every
* corner, because vbt follows g_m1. The 0.5 MOhm between the sources flattens Gm4 over
* temperature, where g_m/I alone would spread tau by about 2.4 over the corners.
xg4a f1 h1 t4a vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xg4b f2 h2 t4b vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xr4 t4a t4b vss rppd w=0.5u l=960u
xg4ea t4a run4 t4ae vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xg4eb t4b run4 t4be vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xg4ta t4ae vbt vss vss sg13_lv_nmos w=4u l=20u ng=4 as=1.36p ad=1.36p ps=10.72u pd=10.72u
xg4tb t4be vbt vss vss sg13_lv_nmos w=4u l=20u ng=4 as=1.36p ad=1.36p ps=10.72u pd=10.72u

* mode inputs
xrbn rrlb rrl vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrbp rrlb rrl vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xr4n run4 rrlb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xr4p run4 rrlb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* sequencer reset, high while cal is high or rrl is low
xrsna rstb cal vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrsnb rstb rrlb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrspa rsm cal vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrspb rstb rrlb rsm vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* phs complement
xpnn pn phs vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpnp pn phs vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* release chain, four set-reset latches set in turn while phs is low, phs is high, phx is high
* and phs is high
xpln pl phs vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpln2 pl dlb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xplp1 plm phs vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xplp2 pl dlb plm vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Each latch is set only while its phase is high and the one before it is set, and no two
* neighbouring phases overlap, so no stage can pass through in one phase. rstb low clears them
* all. The first stage waits until phs has been low for the length of the sample delay, about
* 40 ns. Set straight from its phase, it once released the hold a period early, most likely
* because a glitch on that phase while phs was still high after cal fell set two stages at once.
* stage a
xstana sna pl sma vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xstanb sma rstb vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xstapa sna pl vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xstapb sna rstb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xlaqna qa sna lma vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xlaqnb lma qba vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xlaqpa qa sna vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xlaqpb qa qba vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xlarna qba rstb rma vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xlarnb rma qa vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xlarpa qba rstb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xlarpb qba qa vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* stage b
xstbna snb phs smb vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xstbnb smb qa vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xstbpa snb phs vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xstbpb snb qa vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xlbqna qb snb lmb vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xlbqnb lmb qbb vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xlbqpa qb snb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xlbqpb qb qbb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xlbrna qbb rstb rmb vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xlbrnb rmb qb vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xlbrpa qbb rstb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xlbrpb qbb qb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* stage c
xstcna snc phx smc vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xstcnb smc qb vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xstcpa snc phx vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xstcpb snc qb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xlcqna qc snc lmc vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xlcqnb lmc qbc vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xlcqpa qc snc vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xlcqpb qc qbc vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xlcrna qbc rstb rmc vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xlcrnb rmc qc vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xlcrpa qbc rstb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xlcrpb qbc qc vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* stage d
xstdna snd phs smd vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xstdnb smd qc vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xstdpa snd phs vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xstdpb snd qc vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xldqna run snd lmd vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xldqnb lmd qbd vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xldqpa run snd vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xldqpb run qbd vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xldrna qbd rstb rmd vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xldrnb rmd run vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xldrpa qbd rstb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xldrpb qbd run vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* hold, the complement of run
xhn hold run vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xhp hold run vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* sample pulse after each phs rise, about 40 ns
* Eight starved inverters rather than one slow RC stage, whose slow crossing across the chopping
* edges stopped ngspice with a time step too small.
xdl1n dl1 phs vss vss sg13_lv_nmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xdl1p dl1 phs vdd vdd sg13_lv_pmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdl2n dl2 dl1 vss vss sg13_lv_nmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xdl2p dl2 dl1 vdd vdd sg13_lv_pmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdl3n dl3 dl2 vss vss sg13_lv_nmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xdl3p dl3 dl2 vdd vdd sg13_lv_pmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdl4n dl4 dl3 vss vss sg13_lv_nmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xdl4p dl4 dl3 vdd vdd sg13_lv_pmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdl5n dl5 dl4 vss vss sg13_lv_nmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xdl5p dl5 dl4 vdd vdd sg13_lv_pmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdl6n dl6 dl5 vss vss sg13_lv_nmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xdl6p dl6 dl5 vdd vdd sg13_lv_pmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdl7n dl7 dl6 vss vss sg13_lv_nmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xdl7p dl7 dl6 vdd vdd sg13_lv_pmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdl8n dlb dl7 vss vss sg13_lv_nmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xdl8p dlb dl7 vdd vdd sg13_lv_pmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsmna smp pn vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsmnb smp dlb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsmpa smm pn vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsmpb smp dlb smm vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsin smpb smp vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsip smpb smp vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* sample gate, the pulse or the hold
xtna samp smpb sampx vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xtnb sampx run vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xtpa samp smpb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xtpb samp run vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xtin sampn samp vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtip sampn samp vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* refresh pulse in the dead time before each phs rise
* lx is set while phx is high and cleared while phs is high, so it marks the dead time after phx.
xpxn pxn phx vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpxp pxn phx vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xlxna lx pxn lxm vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xlxnb lxm lxb vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xlxpa lx pxn vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xlxpb lx lxb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xlxbna lxb pn lxbm vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xlxbnb lxbm lx vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xlxbpa lxb pn vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xlxbpb lxb lx vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xrfna rfr phs vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrfnb rfr phx vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrfnc rfr lxb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrfpa rfm1 phs vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xrfpb rfm2 phx rfm1 vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xrfpc rfr lxb rfm2 vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xrfin rfrb rfr vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrfip rfrb rfr vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* tie gate, the refresh or the hold
xgna tieg rfrb tiegx vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xgnb tiegx run vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xgpa tieg rfrb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xgpb tieg run vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* estimated wire load
cw1 a1 vss 5f
cw2 a2 vss 5f
cw3 s1 vss 3f
cw4 s2 vss 3f
cw5 i1 vss 10f
cw6 i2 vss 10f
cw7 h1 vss 5f
cw8 h2 vss 5f
cw9 t3 vss 3f
cw10 vref vss 3f
cw11 t4a vss 3f
cw12 t4b vss 3f
cw13 cmp vss 3f
cw14 ca vss 2f
cw15 cb vss 2f
cw16 vp vss 3f
cw17 vcn3 vss 3f
cw18 vcp3 vss 3f
cw19 samp vss 3f
cw20 tieg vss 3f
cw21 hold vss 3f
cw22 smp vss 2f
cw24 run vss 2f
cw25 qa vss 2f
cw26 pn vss 2f
cw27 rfr vss 2f
cw28 l1 vss 2f
cw29 l2 vss 2f
cw30 d1 vss 3f
cw31 d2 vss 3f
cw32 sampn vss 3f
cw33 qb vss 2f
cw34 qc vss 2f
cw35 dlb vss 1f
cw36 lma vss 1f
cw37 lmb vss 1f
cw38 lmc vss 1f
cw39 lmd vss 1f
cw40 q3 vss 1f
cw41 q4 vss 1f
cw42 qba vss 1f
cw43 qbb vss 1f
cw44 qbc vss 1f
cw45 qbd vss 1f
cw46 rfm1 vss 1f
cw47 rfm2 vss 1f
cw48 rfrb vss 1f
cw49 rma vss 1f
cw50 rmb vss 1f
cw51 rmc vss 1f
cw52 rmd vss 1f
cw53 rrlb vss 1f
cw54 rsm vss 1f
cw55 rstb vss 1f
cw56 run4 vss 1f
cw57 sampx vss 1f
cw58 sma vss 1f
cw59 smb vss 1f
cw60 smc vss 1f
cw61 smd vss 1f
cw62 smm vss 1f
cw63 smpb vss 1f
cw64 sna vss 1f
cw65 snb vss 1f
cw66 snc vss 1f
cw67 snd vss 1f
cw68 t4ae vss 1f
cw69 t4be vss 1f
cw70 tiegx vss 1f
cw71 dl1 vss 5f
cw72 dl2 vss 5f
cw73 dl3 vss 5f
cw74 dl4 vss 5f
cw75 dl5 vss 5f
cw76 dl6 vss 5f
cw77 dl7 vss 5f
cw78 pxn vss 1f
cw79 lx vss 1f
cw80 lxm vss 1f
cw81 lxbm vss 1f
cw82 pl vss 1f
cw83 plm vss 1f
.ends vouchop_rrl
