dunlink_comp alone: static hysteresis from a DC sweep in both directions about a fixed ref

* The detector's ref at a 1 V tank
.param vmid = 0.58
.param span = 60m
.param step = 0.05m
.param ibias_nominal = 1.2u

* SUPPLIES
vsupl vddl 0 {vdd}
vsuph vddh 0 {vddh}

* ENABLE
* en is a vddl signal and enhb its vddh complement, as the bias block's shifter makes them.
ven en 0 dc {vdd}
benhb enhb 0 v = {vddh} * (1 - v(en) / {vdd})

* BIAS
ibias ibias 0 dc {ibias_nominal}

* INPUTS
vin inp 0 dc {vmid}
vref inn 0 dc {vmid}

* COMPARATOR
xdut inp inn out ibias en enhb vddl vddh 0 dunlink_comp
cload out 0 20f

* for the control section
.csparam half = {vdd / 2}
.csparam mid = {vmid}
.csparam low = {vmid - span}
.csparam high = {vmid + span}
.csparam step = {step}

.control
save v(inp) v(inn) v(out)

* UP AND DOWN
* Each point of a DC sweep starts from the one before, so the comparator keeps its state until
* its own trip point. Both sweeps start outside the hysteresis.
let trip_rise_at = 100
let trip_fall_at = 100
dc vin $&low $&high $&step
meas dc trip_rise_at when v(out)=$&half rise=1
let rise = 1000 * (trip_rise_at - mid)
set rise_mv = $&rise
let negative = -step
dc vin $&high $&low $&negative
meas dc trip_fall_at when v(out)=$&half fall=1
let fall = 1000 * (trip_fall_at - mid)
set fall_mv = $&fall
let trip_rise_mv = $rise_mv
let trip_fall_mv = $fall_mv
if abs(trip_rise_mv) > 500 or abs(trip_fall_mv) > 500
  echo "hysteresis_mv = 1000"
  quit 1
end
let hysteresis_mv = trip_rise_mv - trip_fall_mv
echo "hysteresis_mv = $&hysteresis_mv"
echo "trip_rise_mv = $&trip_rise_mv"
echo "trip_fall_mv = $&trip_fall_mv"
.endc
.end
