vouchop latch bench: decisions at 5 mV over the common-mode range, delay, kickback and idle current

.option method=gear reltol=1e-4
.csparam half={vdd/2}

* supply
vsup vdd 0 {vdd}

* strobe high for 1 us every 16 us
vstrobe strobe0 0 pulse(0 {vdd} 10u 2n 2n 1u 16u)
rstrobe strobe0 strobe 100

* inputs step between strobes, 0.3 to 0.9 V common mode, +-5 mV alternating
vinp srcp 0 pwl(0 0.3025 18u 0.3025 18.2u 0.2975 34u 0.2975 34.2u 0.4525 50u 0.4525 50.2u 0.4475 66u 0.4475 66.2u 0.6025 82u 0.6025 82.2u 0.5975 98u 0.5975 98.2u 0.7525 114u 0.7525 114.2u 0.7475 130u 0.7475 130.2u 0.9025 146u 0.9025 146.2u 0.8975)
vinn srcn 0 pwl(0 0.2975 18u 0.2975 18.2u 0.3025 34u 0.3025 34.2u 0.4475 50u 0.4475 50.2u 0.4525 66u 0.4525 66.2u 0.5975 82u 0.5975 82.2u 0.6025 98u 0.6025 98.2u 0.7475 114u 0.7475 114.2u 0.7525 130u 0.7525 130.2u 0.8975 146u 0.8975 146.2u 0.9025)

* 10 kOhm and 2 pF stand in for each amplifier output, so kickback shows
rinp srcp inp 10k
rinn srcn inn 10k
cinp inp 0 2p
cinn inn 0 2p

xdut inp inn strobe cmp vdd 0 vouchop_latch
cload cmp 0 10f

* result latch starts low, so the first decision must switch it
.ic v(xdut.q)=0

.control
set num_threads=1
save v(cmp) v(inp) v(inn) v(srcp) v(srcn) i(vsup)
tran 1n 170u 0 100n
let failures = 0
let decision_errors = 0
let delay_max = 0
let kick_max = 0
let kick_max_se = 0
let kick_pos = abs(v(inp) - v(srcp))
let kick_neg = abs(v(inn) - v(srcn))
let kick_diff = abs(v(inp) - v(inn) - v(srcp) + v(srcn))

* each strobe, decision held until the next one
compose want values 1 0 1 0 1 0 1 0 1 0
let k = 0
foreach edge 10u 26u 42u 58u 74u 90u 106u 122u 138u 154u
  let t_edge = $edge
  let t_cross = -999
  meas tran t_cross when v(cmp)=$&half cross=1 td=$edge > /dev/null
  if t_cross lt -900
    let failures = failures + 1
  end
  let delay = t_cross - t_edge - 1n
  let hold_from = t_cross + 2n
  let hold_to = t_edge + 16u - 10n
  let low = -999
  let high = -999
  meas tran low min v(cmp) from=$&hold_from to=$&hold_to > /dev/null
  meas tran high max v(cmp) from=$&hold_from to=$&hold_to > /dev/null
  if (low lt -900) or (high lt -900)
    let failures = failures + 1
  end
  if want[k] gt 0.5
    let wrong = (low lt 1.8 * half) or (delay gt 1u)
  else
    let wrong = (high gt 0.2 * half) or (delay gt 1u)
  end
  let decision_errors = decision_errors + wrong
  compose pair values delay_max delay
  let delay_max = vecmax(pair)

  * input disturbance around the strobe
  let kick_from = t_edge - 10n
  let kick_to = t_edge + 1.1u
  let kp = -999
  let kn = -999
  let kd = -999
  meas tran kp max kick_pos from=$&kick_from to=$&kick_to > /dev/null
  meas tran kn max kick_neg from=$&kick_from to=$&kick_to > /dev/null
  meas tran kd max kick_diff from=$&kick_from to=$&kick_to > /dev/null
  if (kp lt -900) or (kn lt -900) or (kd lt -900)
    let failures = failures + 1
  end
  compose pair values kick_max kd
  let kick_max = vecmax(pair)
  compose pair values kick_max_se kp kn
  let kick_max_se = vecmax(pair)
  let k = k + 1
end
let delay_ns = delay_max / 1n
let kickback_mv = kick_max / 1m
let kickback_se_mv = kick_max_se / 1m

* supply current, idle and over one strobe period at 0.6 V
let idle = -999
let period = -999
meas tran idle avg i(vsup) from=77u to=81u > /dev/null
meas tran period avg i(vsup) from=74u to=90u > /dev/null
if (idle lt -900) or (period lt -900)
  let failures = failures + 1
end
let idd_idle_na = -idle / 1n
let idd_ua = -period / 1u

if failures gt 0
  echo "error: $&failures measures failed"
else
  echo "decision_errors = $&decision_errors"
  echo "delay_ns = $&delay_ns"
  echo "kickback_mv = $&kickback_mv"
  echo "kickback_se_mv = $&kickback_se_mv"
  echo "idd_idle_na = $&idd_idle_na"
  echo "idd_ua = $&idd_ua"
end
.endc
.end
