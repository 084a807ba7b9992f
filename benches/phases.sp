vouchop phase generator bench: dead time, calibration release order and supply current

.option method=gear reltol=1e-4

* supply
vsup vdd 0 {vdd}
.csparam half={vdd/2}

* 50 kHz chopping clock, low at the start
vclk clk0 0 pulse(0 {vdd} 10u 3n 3n 10u 20u)
rclk clk0 clk_chop 100

* cal high from reset, released with the clock low at 5 us and with it high at 55 us
vcal cal0 0 pwl(0 {vdd} 5u {vdd} 5.003u 0 52u 0 52.003u {vdd} 55u {vdd} 55.003u 0)
rcal cal0 cal 100

xdut clk_chop cal phs phx c1_aa c1_bb c1_ab c1_ba tie part ch3s ch3x vdd 0 vouchop_phases

* CH2 gates on phs and phx, CH3 gates on ch3s and ch3x, and wire
vmid mid 0 0.6
xch2 mid mid mid mid phs phs phx phx 0 vouchop_chopper
xch3 mid mid mid mid ch3s ch3s ch3x ch3x 0 vouchop_chopper
cwire_ch3s ch3s 0 10f
cwire_ch3x ch3x 0 10f
cwire_phs phs 0 20f
cwire_phx phx 0 20f

* CH1 gates, and wire
vin in 0 0.35
xch1 in in in in c1_aa c1_bb c1_ab c1_ba 0 vouchop_chopper
cwire_aa c1_aa 0 10f
cwire_bb c1_bb 0 10f
cwire_ab c1_ab 0 10f
cwire_ba c1_ba 0 10f

* tie, four 1 x 1 um switches
xtie1 mid tie mid 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtie2 mid tie mid 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtie3 mid tie mid 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtie4 mid tie mid 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
cwire_tie tie 0 20f

* part, six 1 x 1 um switches
xpart1 mid part mid 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpart2 mid part mid 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpart3 mid part mid 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpart4 mid part mid 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpart5 mid part mid 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpart6 mid part mid 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
cwire_part part 0 20f

.control
set num_threads=1
save v(phs) v(phx) v(c1_aa) v(c1_bb) v(c1_ab) v(c1_ba) v(tie) v(part) v(ch3s) v(ch3x) i(vsup)
tran 1n 100u 0 100n
let failures = 0

* static levels in calibration and in both clock states
let bad_levels = 0
foreach sample 4.5u 15u 25u 54u
  if $sample eq 15u
    compose want values 1 0 1 1 0 0 0 0 1 0
  else
    if $sample eq 25u
      compose want values 0 1 0 0 1 1 0 0 0 1
    else
      compose want values 1 0 1 0 1 0 1 1 1 0
    end
  end
  let k = 0
  foreach signal phs phx c1_aa c1_bb c1_ab c1_ba tie part ch3s ch3x
    let level = -999
    meas tran level find v($signal) at=$sample > /dev/null
    if level lt -900
      let failures = failures + 1
    end
    if abs(level / (2 * half) - want[k]) gt 0.05
      let bad_levels = bad_levels + 1
    end
    let k = k + 1
  end
end
let levels_ok = bad_levels eq 0

* non-overlap after each rising clock edge
let dead_min = 1
let dead_max = -1
foreach edge 10u 30u 50u 70u 90u
  let phx_off = -999
  let phs_on = -999
  let ab_off = -999
  let ba_off = -999
  let aa_on = -999
  let bb_on = -999
  meas tran phx_off when v(phx)=$&half fall=1 td=$edge > /dev/null
  meas tran phs_on when v(phs)=$&half rise=1 td=$edge > /dev/null
  meas tran ab_off when v(c1_ab)=$&half fall=1 td=$edge > /dev/null
  meas tran ba_off when v(c1_ba)=$&half fall=1 td=$edge > /dev/null
  meas tran aa_on when v(c1_aa)=$&half rise=1 td=$edge > /dev/null
  meas tran bb_on when v(c1_bb)=$&half rise=1 td=$edge > /dev/null
  compose times values phx_off phs_on ab_off ba_off aa_on bb_on
  if vecmin(times) lt -900
    let failures = failures + 1
  end
  compose off values ab_off ba_off
  compose on values aa_on bb_on
  compose gap values phs_on-phx_off vecmin(on)-vecmax(off)
  compose low values dead_min vecmin(gap)
  compose high values dead_max vecmax(gap)
  let dead_min = vecmin(low)
  let dead_max = vecmax(high)
end

* non-overlap after each falling clock edge, and after the first release
foreach edge 5u 20u 40u 60u 80u
  let phs_off = -999
  let phx_on = -999
  let aa_off = -999
  let bb_off = -999
  let ab_on = -999
  let ba_on = -999
  meas tran phs_off when v(phs)=$&half fall=1 td=$edge > /dev/null
  meas tran phx_on when v(phx)=$&half rise=1 td=$edge > /dev/null
  meas tran aa_off when v(c1_aa)=$&half fall=1 td=$edge > /dev/null
  meas tran bb_off when v(c1_bb)=$&half fall=1 td=$edge > /dev/null
  meas tran ab_on when v(c1_ab)=$&half rise=1 td=$edge > /dev/null
  meas tran ba_on when v(c1_ba)=$&half rise=1 td=$edge > /dev/null
  compose times values phs_off phx_on aa_off bb_off ab_on ba_on
  if vecmin(times) lt -900
    let failures = failures + 1
  end
  compose off values aa_off bb_off
  compose on values ab_on ba_on
  compose gap values phx_on-phs_off vecmin(on)-vecmax(off)
  compose low values dead_min vecmin(gap)
  compose high values dead_max vecmax(gap)
  let dead_min = vecmin(low)
  let dead_max = vecmax(high)
end
let dead_time_ns = dead_min / 1n
let dead_time_max_ns = dead_max / 1n

* CH3 overlap: the pair that closes turns on before the other turns off, at every edge
let overlap_min = 1
foreach edge 10u 30u 50u 70u 90u
  let s_on = -999
  let x_off = -999
  meas tran s_on when v(ch3s)=$&half rise=1 td=$edge > /dev/null
  meas tran x_off when v(ch3x)=$&half fall=1 td=$edge > /dev/null
  if (s_on lt -900) or (x_off lt -900)
    let failures = failures + 1
  end
  compose low values overlap_min x_off-s_on
  let overlap_min = vecmin(low)
end
foreach edge 20u 40u 60u 80u
  let x_on = -999
  let s_off = -999
  meas tran x_on when v(ch3x)=$&half rise=1 td=$edge > /dev/null
  meas tran s_off when v(ch3s)=$&half fall=1 td=$edge > /dev/null
  if (x_on lt -900) or (s_off lt -900)
    let failures = failures + 1
  end
  compose low values overlap_min s_off-x_on
  let overlap_min = vecmin(low)
end
let ch3_overlap_ns = overlap_min / 1n

* release order after cal falls, with the clock low and then high
let step_min = 1
let order_bad = 0
foreach release 5u 55u
  let tie_off = -999
  let ab_off = -999
  let bb_on = -999
  let part_off = -999
  meas tran tie_off when v(tie)=$&half fall=1 td=$release > /dev/null
  meas tran ab_off when v(c1_ab)=$&half fall=1 td=$release > /dev/null
  meas tran bb_on when v(c1_bb)=$&half rise=1 td=$release > /dev/null
  meas tran part_off when v(part)=$&half fall=1 td=$release > /dev/null
  compose times values tie_off ab_off bb_on part_off
  if vecmin(times) lt -900
    let failures = failures + 1
  end
  compose step values ab_off-tie_off bb_on-ab_off part_off-bb_on
  compose low values step_min vecmin(step)
  let step_min = vecmin(low)
  if (vecmin(step) lt 2n) or (vecmax(step) gt 1u)
    let order_bad = order_bad + 1
  end
end

* choppers follow the clock once part has fallen
let part_off = -999
let phs_off = -999
meas tran part_off when v(part)=$&half fall=1 td=5u > /dev/null
meas tran phs_off when v(phs)=$&half fall=1 td=5u > /dev/null
if (part_off lt -900) or (phs_off lt -900)
  let failures = failures + 1
end
if (phs_off le part_off) or (phs_off gt part_off + 1u)
  let order_bad = order_bad + 1
end
let release_order_ok = order_bad eq 0
let release_step_ns = step_min / 1n

* entry order when cal rises, part first and tie last
let part_on = -999
let bb_off = -999
let ab_on = -999
let tie_on = -999
meas tran part_on when v(part)=$&half rise=1 td=51u > /dev/null
meas tran bb_off when v(c1_bb)=$&half fall=1 td=51u > /dev/null
meas tran ab_on when v(c1_ab)=$&half rise=1 td=51u > /dev/null
meas tran tie_on when v(tie)=$&half rise=1 td=51u > /dev/null
compose times values part_on bb_off ab_on tie_on
if vecmin(times) lt -900
  let failures = failures + 1
end
let entry_order_ok = (part_on lt bb_off) and (bb_off lt ab_on) and (ab_on lt tie_on)
compose step values bb_off-part_on ab_on-bb_off tie_on-ab_on
let entry_step_ns = vecmin(step) / 1n

* supply current over a chopping period
let idd_avg = -999
meas tran idd_avg avg i(vsup) from=60u to=80u > /dev/null
if idd_avg lt -900
  let failures = failures + 1
end
let idd_ua = -idd_avg / 1u

if failures gt 0
  echo "error: $&failures measures failed"
else
  echo "dead_time_ns = $&dead_time_ns"
  echo "dead_time_max_ns = $&dead_time_max_ns"
  echo "ch3_overlap_ns = $&ch3_overlap_ns"
  echo "release_order_ok = $&release_order_ok"
  echo "release_step_ns = $&release_step_ns"
  echo "entry_order_ok = $&entry_order_ok"
  echo "entry_step_ns = $&entry_step_ns"
  echo "levels_ok = $&levels_ok"
  echo "idd_ua = $&idd_ua"
end
.endc
.end
