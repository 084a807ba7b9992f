* vouchop chopper switch quad for CH1, CH2 and CH3

.subckt vouchop_chopper a b ya yb s_aa s_bb s_ab s_ba vss

* straight pair
* L = 1u lowers Vt for 0.13 V of overdrive at 0.6 V, ss, -40 C
* W = 0.5u holds Ron near 42k there with a 5 fF gate
xaa a s_aa ya vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* matches xaa so both paths inject equal charge
xbb b s_bb yb vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* crossed pair
* matches xaa
xab a s_ab yb vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* matches xaa
xba b s_ba ya vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends vouchop_chopper
