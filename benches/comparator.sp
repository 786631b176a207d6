dunlink comparator: static hysteresis, trip points, input current and delay through the filter resistors

* The detector's ref at a 1 V tank at tt (0.579 V in model_ber), the smallest carrier, whose
* ripple the hysteresis must clear, and near the middle of its range at a 3 V tank
.param vmid = 0.58
.param vmid_3v = 1.2
.param span = 40m
.param step = 0.05m
.param vlow = 0
.param vhigh = 0
.param vlast = 0
.param enabled = 1
.param bypass = 1

* SUPPLIES
vsupl vddl 0 {vdd}
vsuph vddh 0 {vddh}

* ENABLE AND BIAS
* The DC value holds en high for the sweeps. The transient starts from power-down, whose
* operating point converges at every corner, and enables at 1 us.
ven en_s 0 dc {vdd * enabled} pwl(0 0 1u 0 1.005u {vdd})
ren en_s en 1k
xbias en ibdet ibboost ibcomp ready enh enhb loop loop vddl vddh 0 dunlink_bias
* The detector's gate bias diode that stays on after the pre-charge. ibboost is left open, as the
* detector leaves it then.
xdetload1 ibdet ibdet 0 0 sg13_hv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* INPUTS
* The steps of the transient sit 20 mV past the trip points of the sweeps. In the sweeps a 1 ohm
* bypass shorts each filter resistor, because at a decision the solver once took inn to -1e13 V
* through the 1.5 Mohm rppd and lost the falling trip. At DC the resistors carry only the input
* current, which the sense sources read either way.
vin inp_s 0 dc {vmid} pwl(0 {vmid + vlow} 10u {vmid + vlow} 10.002u {vmid + vhigh} 12u {vmid + vhigh} 12.002u {vmid + vlast})
xrenv inp_s inp_r 0 rppd w=0.5u l=97.5u b=0
rbypass_p inp_s inp_r {bypass}
vsense_p inp_r inp 0
vref inn_s 0 dc {vmid}
xrslow inn_s inn_r 0 rppd w=0.5u l=2920u b=0
rbypass_n inn_s inn_r {bypass}
vsense_n inn_r inn 0
xcslow inn 0 cap_cmim w=81.6u l=81.6u

* COMPARATOR AND LOAD
xdut inp inn out ibcomp en enhb vddl vddh 0 dunlink_comp
cload out 0 20f

* At ss_cold the Sparse solver lost the operating point of the transient and started inn from
* 0.25 V, 15 us from settled. KLU finds it.
.options klu

* for the control section
.csparam half = {vdd / 2}
.csparam mid = {vmid}
.csparam mid_3v = {vmid_3v}
.csparam span = {span}
.csparam step = {step}

.control
save v(out) i(vsense_p) i(vsense_n)
set iin = 0

* INPUT CURRENT
* Read at both ends and at the middle of each sweep, away from the points where the decision flips.
let points = 2 * span / step
let centre_index = floor(points / 2)
set centre_index = $&centre_index
set last_index = $&points

* STATIC TRIP POINTS
* Each point of a DC sweep starts from the one before, so the comparator keeps its state until
* its own trip point. Both sweeps start outside the hysteresis.
foreach level 1 3
  if $level = 1
    let centre = mid
    set suffix = ""
  else
    let centre = mid_3v
    set suffix = "_3v"
  end
  alter vref dc = $&centre
  let low = centre - span
  let high = centre + span
  let negative = -step
  let trip_rise_at = 100
  let trip_fall_at = 100
  dc vin $&low $&high $&step
  meas dc trip_rise_at when v(out)=$&half rise=1
  let rise = 1000 * (trip_rise_at - centre)
  set rise_mv = $&rise
  let into_p = abs(i(vsense_p))
  let into_n = abs(i(vsense_n))
  foreach index 0 $centre_index $last_index
    let iin = max($iin, 1e9 * max(into_p[$index], into_n[$index]))
    set iin = $&iin
  end
  dc vin $&high $&low $&negative
  meas dc trip_fall_at when v(out)=$&half fall=1
  let fall = 1000 * (trip_fall_at - centre)
  set fall_mv = $&fall
  let into_p = abs(i(vsense_p))
  let into_n = abs(i(vsense_n))
  foreach index 0 $centre_index $last_index
    let iin = max($iin, 1e9 * max(into_p[$index], into_n[$index]))
    set iin = $&iin
  end
  if abs($rise_mv) > 500 or abs($fall_mv) > 500
    echo "hysteresis{$suffix}_mv = 1000"
    quit 1
  end
  let hysteresis = $rise_mv - $fall_mv
  echo "hysteresis{$suffix}_mv = $&hysteresis"
  echo "trip_rise{$suffix}_mv = $rise_mv"
  echo "trip_fall{$suffix}_mv = $fall_mv"
  if $level = 1
    set trip_rise_1v = $rise_mv
    set trip_fall_1v = $fall_mv
  end
end
let excursion = max(abs($trip_rise_1v), abs($trip_fall_1v))
echo "trip_excursion_mv = $&excursion"
echo "iin_na = $iin"

* DELAY
* From 30 mV below the falling trip to 20 mV above the rising one, then to 20 mV below the
* falling one, at the 1 V level
alter vref dc = $&mid
let low_v = $trip_fall_1v / 1000 - 30m
let high_v = $trip_rise_1v / 1000 + 20m
let last_v = $trip_fall_1v / 1000 - 20m
alterparam vlow = $&low_v
alterparam vhigh = $&high_v
alterparam vlast = $&last_v
alterparam enabled = 0
alterparam bypass = 1e15
reset
tran 10n 14u 0 2n
let delay_rise_s = 1
let delay_fall_s = 1
meas tran delay_rise_s trig at=10u targ v(out) val=$&half rise=1 td=10u
meas tran delay_fall_s trig at=12u targ v(out) val=$&half fall=1 td=12u
if delay_rise_s > 0.5 or delay_fall_s > 0.5
  echo "delay_ns = 1e6"
  quit 1
end
let delay_ns = 1e9 * max(delay_rise_s, delay_fall_s)
let delay_rise_ns = 1e9 * delay_rise_s
let delay_fall_ns = 1e9 * delay_fall_s
echo "delay_ns = $&delay_ns"
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
.endc
.end
