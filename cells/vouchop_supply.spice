* vouchop supply check
.subckt vouchop_supply vbn vok vdd vss

* current-mode bandgap, about 0.4 uA in each branch
* The mirror runs at about 0.2 V of overdrive and 80 um2 a device, so each copy is within about
* 0.3 % while the branches still work from about 0.9 V at ss_cold.
xpa a vp vdd vdd sg13_lv_pmos w=4u l=20u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpb b vp vdd vdd sg13_lv_pmos w=4u l=20u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpo vref vp vdd vdd sg13_lv_pmos w=4u l=20u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* one pnp against 24, a 5 x 5 array with xq1 in the middle
* The ratio gives 82 mV of delta V_BE, so 1 mV of amplifier offset moves vref by only 0.6 %.
xq1 vss vss a pnpMPA
xq2a vss vss e2 pnpMPA
xq2b vss vss e2 pnpMPA
xq2c vss vss e2 pnpMPA
xq2d vss vss e2 pnpMPA
xq2e vss vss e2 pnpMPA
xq2f vss vss e2 pnpMPA
xq2g vss vss e2 pnpMPA
xq2h vss vss e2 pnpMPA
xq2i vss vss e2 pnpMPA
xq2j vss vss e2 pnpMPA
xq2k vss vss e2 pnpMPA
xq2l vss vss e2 pnpMPA
xq2m vss vss e2 pnpMPA
xq2n vss vss e2 pnpMPA
xq2o vss vss e2 pnpMPA
xq2p vss vss e2 pnpMPA
xq2q vss vss e2 pnpMPA
xq2r vss vss e2 pnpMPA
xq2s vss vss e2 pnpMPA
xq2t vss vss e2 pnpMPA
xq2u vss vss e2 pnpMPA
xq2v vss vss e2 pnpMPA
xq2w vss vss e2 pnpMPA
xq2x vss vss e2 pnpMPA

* PTAT resistor, then the two V_BE resistors and the output resistor
* They are rppd, whose 1.5 % sheet mismatch against rhigh's 5 % keeps each tap ratio within
* about 0.04 %. In rhigh the taps alone moved vref by 2 % between seeds.
* Each R2 is tapped at 60 % of its drop, so the amplifier's inputs sit near 0.4 V and its pair
* keeps its drains in saturation down to about 0.9 V, below the core's own limit.
xr1 b e2 vss rppd w=0.5u l=1019u
xr2a a ax vss rppd w=0.5u l=2423u
xr2c ax vss vss rppd w=0.5u l=3635u
xr2b b bx vss rppd w=0.5u l=2423u
xr2d bx vss vss rppd w=0.5u l=3635u
xr3 vref vss vss rppd w=0.5u l=2019u

* vref filter, about 2 pF
* The comparator's pair and second stage kick vref and vp as they switch. Without it, vref
* jumped by 25 mV and vok chattered on the second ramp at ff_hot.
xcr vref vss cap_cmim w=36u l=36u

* amplifier, NMOS pair on the taps, 0.25 uA tail from ib
* Pair and loads of 200 and 144 um2 keep its offset near 0.35 mV at the taps. The loads match the
* branch mirror's V_SG, so the pair's drains sit level and add no systematic offset.
xnt t vbn vss vss sg13_lv_nmos w=0.8u l=4u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xnd da bx t vss sg13_lv_nmos w=20u l=10u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xno vp ax t vss sg13_lv_nmos w=20u l=10u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xld da da vdd vdd sg13_lv_pmos w=3u l=48u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xlo vp da vdd vdd sg13_lv_pmos w=3u l=48u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xcc vp vdd cap_cmim w=26u l=26u

* reference current against a share of ib
* A copy of one branch meets 8 units of the bias block's 8 x 4 um reference finger in series,
* about 0.3 uA, so lo rises once the reference carries about 80 % of its current (77 to 83 % over
* the corners). During start-up the reference's current grows more slowly than vdd, and at 55 %
* vref still sat below the divider's tap near 0.6 V. Single narrow or long sinks copied ib badly
* (50 nA for 125 nA at ss_cold), so every unit is the reference's own.
xpc lo vp vdd vdd sg13_lv_pmos w=4u l=20u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnc1 lo vbn ls1 vss sg13_lv_nmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xnc2 ls1 vbn ls2 vss sg13_lv_nmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xnc3 ls2 vbn ls3 vss sg13_lv_nmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xnc4 ls3 vbn ls4 vss sg13_lv_nmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xnc5 ls4 vbn ls5 vss sg13_lv_nmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xnc6 ls5 vbn ls6 vss sg13_lv_nmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xnc7 ls6 vbn ls7 vss sg13_lv_nmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xnc8 ls7 vbn vss vss sg13_lv_nmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xil1p lob lo vdd vdd sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xil1n lob lo vss vss sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xil2p lok lob vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xil2n lok lob vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* start-up, up to 0.2 uA out of vp while lo is low
* At low currents both pnp are nearly off, a and b are both I times R2, and the amplifier
* is content at any current, so the start-up holds on until lo shows 80 %. A start-up that let
* go once a passed an NMOS threshold left the reference at 44 % at ss_cold. Near 0.66 V at
* ss_cold the starved reference cannot hold 80 % alone, and the start-up chattered with lo
* until the run stopped on a time step too small, so xcs2 slows lob to make it a smooth loop.
xns1 vp lob sx vss sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xns2 sx vbn vss vss sg13_lv_nmos w=0.8u l=4u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xcs2 lob vss cap_cmim w=12u l=12u

* vdd divider in rppd, about 0.3 uA
* rh sits at the ground end and is shorted while the comparator reads low, so the tap steps up
* once it trips and the falling threshold lies about 20 mV below the rising one.
xrt vdd tap vss rppd w=0.5u l=4312u
xrb tap hx vss rppd w=0.5u l=2500u
xrh hx vss vss rppd w=0.5u l=75u
xnh hx cmpb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* comparator, PMOS pair at the 0.4 V of vref, its tail a copy of one branch
* co reads high for a low supply. xcf pulls it high while lo is low, so a reference that has
* not started reads as a low supply at any vdd, not only once the logic's thresholds work.
xct ct vp vdd vdd sg13_lv_pmos w=4u l=20u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcp1 c1 vref ct ct sg13_lv_pmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xcp2 co tap ct ct sg13_lv_pmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xcn1 c1 c1 vss vss sg13_lv_nmos w=4u l=16u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcn2 co c1 vss vss sg13_lv_nmos w=4u l=16u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcf co lo vdd vdd sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* second stage, twice xcn2 on a whole branch current, so at xcn2's current density
* It trips where co sits level with c1, which keeps the systematic offset near zero. An inverter
* on co tripped near vdd/2 and moved the threshold by 36 mV when the pair's sides were swapped.
xcs cs co vss vss sg13_lv_nmos w=8u l=16u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xcl cs vp vdd vdd sg13_lv_pmos w=4u l=20u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* comparator output, cmpb high for a low supply
xic1p cmpb cs vdd vdd sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xic1n cmpb cs vss vss sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xic2p cmp cmpb vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xic2n cmp cmpb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* vok = cmp and lok
xgap vokb cmp vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xgbp vokb lok vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xgan vokb cmp gx vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xgbn gx lok vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xiop vok vokb vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xion vok vokb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* estimated wire load
cw1 a vss 5f
cw2 b vss 5f
cw3 vref vss 5f
cw4 tap vss 5f
cw5 vp vss 5f
cw6 co vss 2f
cw9 cs vss 2f
cw7 lo vss 2f
cw8 vok vss 2f
.ends vouchop_supply
