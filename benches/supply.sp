vouchop supply check bench: thresholds, hysteresis and current on a slow supply triangle

.option method=gear reltol=1e-4

* supply triangle, 0 to 1.26 V, down to 0.9 V, up again, then the corner's supply
* The first ramp is the start-up from zero. At 0.36 mV/us the comparator lags by well under 1 mV.
vsup vdd 0 pwl(0 0 2m 1.26 3m 0.9 4m 1.26 4.1m {vdd} 4.4m {vdd})

* ib of the bias block from its own rail, 5 uA into a copy of its NMOS reference diode
* The bias block's own detector shows that ib flows, so the cell is judged with ib present.
vbias rail 0 1.2
iib rail vbn 5u
xmnb vbn vbn 0 0 sg13_lv_nmos w=16u l=4u ng=2 as=2.72p ad=2.72p ps=18.8u pd=18.8u

xdut vbn vok vdd 0 vouchop_supply
cload vok 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(vok) v(xdut.vref) i(vsup)
tran 1u 4.4m 0 1u
let idd = -i(vsup)
wrdata supply.txt v(vdd) v(vok) v(xdut.vref) idd
.endc
.end
