* vouchop trim DAC, six binary-weighted units and a half unit steered between the fold nodes
.subckt vouchop_trimdac f1 f2 trim5 trim4 trim3 trim2 trim1 trim0 trimh vbt vdd vss

* units, 2^k widths of 1/20 um on the 1/16 um reference, about 31 nA each
* The 20 um length sets the step at 0.35 mV fast and hot, where g_m1 is lowest, and leaves
* 8 mV of range slow and cold, where the step is smallest.
xu5 d5 vbt vss vss sg13_lv_nmos w=32u l=20u ng=32 as=10.88p ad=10.88p ps=85.76u pd=85.76u
xu4 d4 vbt vss vss sg13_lv_nmos w=16u l=20u ng=16 as=5.44p ad=5.44p ps=42.88u pd=42.88u
xu3 d3 vbt vss vss sg13_lv_nmos w=8u l=20u ng=8 as=2.72p ad=2.72p ps=21.44u pd=21.44u
xu2 d2 vbt vss vss sg13_lv_nmos w=4u l=20u ng=4 as=1.36p ad=1.36p ps=10.72u pd=10.72u
xu1 d1 vbt vss vss sg13_lv_nmos w=2u l=20u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u
xu0 d0 vbt vss vss sg13_lv_nmos w=1u l=20u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* half unit, two units in series
xuh1 dh vbt uh vss sg13_lv_nmos w=1u l=20u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xuh2 uh vbt vss vss sg13_lv_nmos w=1u l=20u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* steering, a set bit sends its unit to f2 so that outp - outn falls
* Each switch is 2^k widths of 0.5 um, so every unit sees the same drain voltage.
xs5a f2 trim5 d5 vss sg13_lv_nmos w=16u l=0.5u ng=4 as=2.72p ad=2.72p ps=19.36u pd=19.36u
xs5b f1 trimb5 d5 vss sg13_lv_nmos w=16u l=0.5u ng=4 as=2.72p ad=2.72p ps=19.36u pd=19.36u
xs4a f2 trim4 d4 vss sg13_lv_nmos w=8u l=0.5u ng=2 as=1.36p ad=1.36p ps=9.68u pd=9.68u
xs4b f1 trimb4 d4 vss sg13_lv_nmos w=8u l=0.5u ng=2 as=1.36p ad=1.36p ps=9.68u pd=9.68u
xs3a f2 trim3 d3 vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs3b f1 trimb3 d3 vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs2a f2 trim2 d2 vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs2b f1 trimb2 d2 vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs1a f2 trim1 d1 vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs1b f1 trimb1 d1 vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs0a f2 trim0 d0 vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs0b f1 trimb0 d0 vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* half-unit steering, on f1 while calibrating and on f2 after
* The search leaves outp - outn between zero and one step above the null, so moving half a step
* to f2 centres the residual.
xsha f2 trimh dh vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xshb f1 trimhb dh vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* bit complements
xi5p trimb5 trim5 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xi5n trimb5 trim5 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xi4p trimb4 trim4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xi4n trimb4 trim4 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xi3p trimb3 trim3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xi3n trimb3 trim3 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xi2p trimb2 trim2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xi2n trimb2 trim2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xi1p trimb1 trim1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xi1n trimb1 trim1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xi0p trimb0 trim0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xi0n trimb0 trim0 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xihp trimhb trimh vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xihn trimhb trimh vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends vouchop_trimdac
