* vouchop ripple-reduction loop: sense, integrator with hold, correction into the fold nodes
.subckt vouchop_rrl outp outn s1 s2 d1 d2 f1 f2 cal rrl clk_chop phs phx vbt vbn vdd vss

* sense capacitors
* 0.25 pF each, an eighth more load on the outputs, and still several times the Gm3 gates
xcs1 outp a1 cap_cmim w=13u l=13u
xcs2 outn a2 cap_cmim w=13u l=13u

* sense ties, closed while held and in both dead times
* Gm3 then sees only the output's change since the last edge, so a square wave reads in full in
* both halves while a ramp reads the same in both and cancels in CH4. Wide, to settle within the
* dead time.
xta a1 tieg vta vss sg13_lv_nmos w=1u l=0.25u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtb a2 tieg vta vss sg13_lv_nmos w=1u l=0.25u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* tie level, an NMOS diode above ground
* An open tie with the Gm3 gate at ground conducts near V_DS = 0 and drained the sense
* capacitors within a microsecond, faster at ff_hot. A quarter volt of reverse V_GS stops it.
xvtp vta vp vdd vdd sg13_lv_pmos w=0.3u l=8u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xvtn vta vta vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xvtc vta vss cap_cmim w=10u l=10u

* PMOS reference, about 0.2 uA from the 5 uA diode
* Long rather than narrow, so that Gm3's current keeps its share of ib at every corner and Gm3
* follows g_m1 over temperature. A 0.8 um wide copy spread 2.3 times from ss_cold to ff_hot.
xbn vp vbn vss vss sg13_lv_nmos w=2u l=12u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbp vp vp vdd vdd sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* sense transconductor Gm3, PMOS pair and sinks into CH4
* about 25 nA a side, which with Cint sets tau; the ties at both edges double what Gm3 sees
xg3t t3 vp vdd vdd sg13_lv_pmos w=2u l=17u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xg3a s1 a1 t3 vdd sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xg3b s2 a2 t3 vdd sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* about 60 nA, so the cascodes above CH4 carry about 40 nA
xg3sa s1 vbn vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xg3sb s2 vbn vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* regulated cascodes from CH4 to Cint
* A plain cascode over the sinks left 1 nS across Cint at tt and 1.7 nS at ff_hot, a loop gain
* near 70. Each boost amplifier holds its cascode's source still, so Cint sees the sinks through
* two gains and the leak falls below 0.1 nS. The boost amplifiers are chopped (below).
xg3ca i1 rg1 d1 vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xg3cb i2 rg2 d2 vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xg3ra ba ga vss vss sg13_lv_nmos w=0.4u l=32u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xg3rb bb gb vss vss sg13_lv_nmos w=0.4u l=32u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xg3qa ba vp vdd vdd sg13_lv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xg3qb bb vp vdd vdd sg13_lv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* compensation, which puts the boost loop's crossing well below the pole at d1 and d2, where
* the boost devices' gates sit; without it the loop relaxed with a period near 1 us
xcra rg1 vss cap_cmim w=12u l=12u
xcrb rg2 vss cap_cmim w=12u l=12u

* PMOS loads, chopped in step with CH4, and their cascodes
* Unchopped, a 3 mV shift on one load left 5.5 mVpp at the outputs. The load chopper's pairs
* overlap through the dead times, so a load drain never floats.
xg3la m1 cmp vdd vdd sg13_lv_pmos w=0.8u l=4u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xg3lb m2 cmp vdd vdd sg13_lv_pmos w=0.8u l=4u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xlsa m1 phx l1 vdd sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xlsb m2 phx l2 vdd sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xlxa m1 phs l2 vdd sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xlxb m2 phs l1 vdd sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xg3pa i1 vcp3 l1 vdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xg3pb i2 vcp3 l2 vdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* PMOS cascode gate, a diode over a narrow device in triode that sets about 0.15 V below it
xcpf vcp3 vbn vss vss sg13_lv_nmos w=0.4u l=5u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xcpr vcp3 vcp3 q4 vdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcpq q4 vcp3 vdd vdd sg13_lv_pmos w=0.15u l=12u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* integrator level, a long NMOS diode under a long PMOS diode, near the middle of the supply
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

* integrating capacitor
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

* hold capacitor, sampled in the dead time before each phs rise
* CH4 is open then, so Cint stands still while the sample settles within the 7 ns. Gm3's own
* offset leaves a triangle on Cint that is the same at every sample, so Gm4 never sees it.
* The switches' channel charge grows with the plate level and returns each period, which acts as
* a negative conductance across Cint, so they are no larger than the 7 ns needs.
xsa h1 samp i1 vss sg13_lv_nmos w=1u l=0.25u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsap h1 sampn i1 vdd sg13_lv_pmos w=2u l=0.25u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsb h2 samp i2 vss sg13_lv_nmos w=1u l=0.25u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsbp h2 sampn i2 vdd sg13_lv_pmos w=2u l=0.25u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xch h1 h2 cap_cmim w=10u l=10u

* correction transconductor Gm4 into the fold nodes
* Eight trim units of tail, about 0.25 uA, steer some 1.4 mV referred to the input at every
* corner, because vbt follows g_m1. The 0.6 MOhm between the sources flattens Gm4 over
* temperature. Gm4 stays biased while the loop is held, so the search trims its offset out with
* the rest, and small input devices leave the hold capacitor in charge of the hold.
xg4a f1 h1 t4a vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xg4b f2 h2 t4b vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xr4 t4a t4b vss rppd w=0.5u l=1200u
xg4ta t4a vbt vss vss sg13_lv_nmos w=4u l=20u ng=4 as=1.36p ad=1.36p ps=10.72u pd=10.72u
xg4tb t4b vbt vss vss sg13_lv_nmos w=4u l=20u ng=4 as=1.36p ad=1.36p ps=10.72u pd=10.72u

* sequencer reset, high while cal is high or rrl is low
xcln caln cal vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xclp caln cal vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xrsna rst rrl rsm vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xrsnb rsm caln vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xrspa rst rrl vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xrspb rst caln vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* sample strobe, the dead time before each phs rise (clk_chop high, both phases low)
xckn clkn clk_chop vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xckp clkn clk_chop vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xspna sp clkn vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xspnb sp phs vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xspnc sp phx vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsppa spm1 clkn vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xsppb spm2 phs spm1 vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xsppc sp phx spm2 vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xspin spb sp vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xspip spb sp vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* release counter, three set-reset latches
* The first is set by a strobe, the second when that strobe ends, the third by the next strobe,
* so the hold releases one to two periods after cal falls, in the dead time before a phs rise.
* Each latch is a pair of inverters with weak long pull-ups, which its set and reset devices
* overpower, and reset wins over set.
* first latch
xqan qa qab vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xqap qa qab vdd vdd sg13_lv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xqbn qab qa vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xqbp qab qa vdd vdd sg13_lv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xqas qab sp vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xqar qa rst vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* second latch
xqcn qc qcb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xqcp qc qcb vdd vdd sg13_lv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xqdn qcb qc vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xqdp qcb qc vdd vdd sg13_lv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xqcs1 qcb spb qcm vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xqcs2 qcm qa vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xqcr qc rst vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* third latch, run and hold
xqen run hold vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xqep run hold vdd vdd sg13_lv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xqfn hold run vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xqfp hold run vdd vdd sg13_lv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xqes1 hold sp qem vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xqes2 qem qc vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xqer run rst vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* sample gate, the strobe or the hold
xsgna samp spb sgm vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xsgnb sgm run vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xsgpa samp spb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xsgpb samp run vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xsin sampn samp vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsip sampn samp vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* tie gate, either dead time or the hold
xtgna tieg run tgm vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xtgnb tgm phs vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xtgnc tgm phx vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xtgpa tieg run vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xtgpb tieg phs tgp vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xtgpc tgp phx vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u

* boost chopper, in step with CH4
* d1 and d2 sit after CH4 at the boost devices' V_GS, so a mismatch between the two boost
* amplifiers drove a steady current through the sinks' g_ds into Cint (0.45 mVpp on seed 4).
* Swapped each half period, each side takes both set points in turn and the current cancels.
* Listed last, so that the cell's other devices keep their mismatch draws.
xbsa ga phs d1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbsb gb phs d2 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbxa ga phx d2 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbxb gb phx d1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* The cascode gates sit near 0.8 V, where an NMOS switch with 1.14 V on its gate is off at
* ss_cold, so their switches are PMOS. Each is on while the other phase is low, so in the dead
* times both cascode gates stay driven.
xbsc ba phx rg1 vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbsd bb phx rg2 vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbxc ba phs rg2 vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbxd bb phs rg1 vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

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
cw17 rg1 vss 2f
cw18 rg2 vss 2f
cw19 vcp3 vss 3f
cw20 samp vss 3f
cw21 sampn vss 3f
cw22 tieg vss 3f
cw23 hold vss 2f
cw24 run vss 2f
cw25 m1 vss 2f
cw26 m2 vss 2f
cw27 l1 vss 2f
cw28 l2 vss 2f
cw29 q4 vss 1f
cw30 caln vss 1f
cw31 rst vss 2f
cw32 rsm vss 1f
cw33 clkn vss 1f
cw34 sp vss 2f
cw35 spb vss 2f
cw36 spm1 vss 1f
cw37 spm2 vss 1f
cw38 qa vss 1f
cw39 qab vss 1f
cw40 qc vss 1f
cw41 qcb vss 1f
cw42 qcm vss 1f
cw43 qem vss 1f
cw44 sgm vss 1f
cw45 tgm vss 1f
cw46 tgp vss 1f
cw47 vta vss 2f
cw48 ga vss 2f
cw49 gb vss 2f
cw50 ba vss 2f
cw51 bb vss 2f
.ends vouchop_rrl
