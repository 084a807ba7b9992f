* vouchop feedback network
.subckt vouchop_capnet cinp cinn gp gn outp outn fop fon ch2p ch2n vocm tie part vbt vdd vss

* input capacitors, 16 units a side
* One 0.49 pF unit is shared with Cfb so that the gain of 16 is a ratio of equal units.
xcinp00 cinp gp cap_cmim w=18u l=18u
xcinp01 cinp gp cap_cmim w=18u l=18u
xcinp02 cinp gp cap_cmim w=18u l=18u
xcinp03 cinp gp cap_cmim w=18u l=18u
xcinp04 cinp gp cap_cmim w=18u l=18u
xcinp05 cinp gp cap_cmim w=18u l=18u
xcinp06 cinp gp cap_cmim w=18u l=18u
xcinp07 cinp gp cap_cmim w=18u l=18u
xcinp08 cinp gp cap_cmim w=18u l=18u
xcinp09 cinp gp cap_cmim w=18u l=18u
xcinp10 cinp gp cap_cmim w=18u l=18u
xcinp11 cinp gp cap_cmim w=18u l=18u
xcinp12 cinp gp cap_cmim w=18u l=18u
xcinp13 cinp gp cap_cmim w=18u l=18u
xcinp14 cinp gp cap_cmim w=18u l=18u
xcinp15 cinp gp cap_cmim w=18u l=18u
xcinn00 cinn gn cap_cmim w=18u l=18u
xcinn01 cinn gn cap_cmim w=18u l=18u
xcinn02 cinn gn cap_cmim w=18u l=18u
xcinn03 cinn gn cap_cmim w=18u l=18u
xcinn04 cinn gn cap_cmim w=18u l=18u
xcinn05 cinn gn cap_cmim w=18u l=18u
xcinn06 cinn gn cap_cmim w=18u l=18u
xcinn07 cinn gn cap_cmim w=18u l=18u
xcinn08 cinn gn cap_cmim w=18u l=18u
xcinn09 cinn gn cap_cmim w=18u l=18u
xcinn10 cinn gn cap_cmim w=18u l=18u
xcinn11 cinn gn cap_cmim w=18u l=18u
xcinn12 cinn gn cap_cmim w=18u l=18u
xcinn13 cinn gn cap_cmim w=18u l=18u
xcinn14 cinn gn cap_cmim w=18u l=18u
xcinn15 cinn gn cap_cmim w=18u l=18u

* feedback capacitors, crossed: outp returns to gn
* The unit is large because the input pair's gate current must flow through the pseudo-resistors.
xcfbp fbp gn cap_cmim w=18u l=18u
xcfbn fbn gp cap_cmim w=18u l=18u

* part switches, Cfb free plate to CH2 or to vocm
xpartbp partb part vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpartbn partb part vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* series resistors, 160 kOhm in two halves, so the Cfb plates settle with the Cin plates' time constant
* The charges that CH1 and CH2 move at each edge then reach gp and gn together and cancel. The
* feedback pole is near 2 MHz, ten times the loop crossing at tt. The half on the output side
* keeps the node that CH2 swaps from sharing its charge with the loads.
xrop outp fop vss rppd w=0.5u l=155u
xron outn fon vss rppd w=0.5u l=155u
xrfp ch2p ch2rp vss rppd w=0.5u l=155u
xrfn ch2n ch2rn vss rppd w=0.5u l=155u
* The switches to CH2 pass the output swing, so they are four times the vocm switches.
xsfp ch2rp partb fbp vss sg13_lv_nmos w=4u l=1u ng=2 as=0.68p ad=0.68p ps=6.68u pd=6.68u
xsfn ch2rn partb fbn vss sg13_lv_nmos w=4u l=1u ng=2 as=0.68p ad=0.68p ps=6.68u pd=6.68u
xsvp vocm part fbp vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsvn vocm part fbn vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ties, OTA inputs to vocm
* L = 1 um keeps 150 mV of overdrive at ss_cold where a short switch would be near threshold.
xtp vocm tie gp vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtn vocm tie gn vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* pseudo-resistors across Cfb, gate from the replica
* Two long devices in series give 10 to 20 GOhm that follows the replica, so the DC shift from the pair's gate current stays small at -40 C.
xrp1 fbp vgr rp1 vdd sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xrp2 rp1 vgr gn vdd sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xrn1 fbn vgr rn1 vdd sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xrn2 rn1 vgr gp vdd sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* replica, about 5 nA from vocm
* Its W/L is 2100 times that of each pseudo-resistor device. It is 2 um long, since a short replica lost track of the long pseudo-resistors when hot.
xrep vgr vgr vocm vdd sg13_lv_pmos w=64u l=2u ng=8 as=10.9p ad=10.9p ps=75u pd=75u

* replica sink, eight trim units in series, so the current follows ib at every temperature
xrsk1 vgr vbt rs1 vss sg13_lv_nmos w=1u l=16u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrsk2 rs1 vbt rs2 vss sg13_lv_nmos w=1u l=16u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrsk3 rs2 vbt rs3 vss sg13_lv_nmos w=1u l=16u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrsk4 rs3 vbt rs4 vss sg13_lv_nmos w=1u l=16u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrsk5 rs4 vbt rs5 vss sg13_lv_nmos w=1u l=16u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrsk6 rs5 vbt rs6 vss sg13_lv_nmos w=1u l=16u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrsk7 rs6 vbt rs7 vss sg13_lv_nmos w=1u l=16u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrsk8 rs7 vbt vss vss sg13_lv_nmos w=1u l=16u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* estimated wire load
cw1 cinp vss 20f
cw2 cinn vss 20f
cw3 gp vss 20f
cw4 gn vss 20f
cw5 fbp vss 5f
cw6 fbn vss 5f
cw7 vgr vss 5f
cw8 partb vss 2f
cw9 ch2rp vss 5f
cw10 ch2rn vss 5f
cw11 fop vss 5f
cw12 fon vss 5f
.ends vouchop_capnet
