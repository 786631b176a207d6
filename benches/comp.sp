dunlink_comp alone: hysteresis from a slow triangle about a fixed ref

.param vmid = 0.8
.param span = 40m
.param tstart = 5u
.param tramp = 150u
.param ibias_nominal = 1.2u

* SUPPLIES
vsupl vddl 0 {vdd}
vsuph vddh 0 {vddh}

* ENABLE
* en is a vddl signal and enhb its vddh complement, as the bias block's shifter makes them.
ven en 0 pwl(0 0 1u 0 1.005u {vdd})
benhb enhb 0 v = {vddh} * (1 - v(en) / {vdd})

* BIAS
ibias ibias 0 dc {ibias_nominal}

* INPUTS
vtri inp 0 pwl(0 {vmid - span} {tstart} {vmid - span} {tstart + tramp} {vmid + span} {tstart + 2 * tramp} {vmid - span})
vref inn 0 {vmid}

* COMPARATOR
xdut inp inn out ibias en enhb vddl vddh 0 dunlink_comp
cload out 0 20f

.tran 10n {tstart + 2 * tramp + 1u} 0 200n

.control
save v(inp) v(inn) v(out) v(vddl)
run
let half = v(vddl)[0] / 2
let diff = v(inp) - v(inn)
let trip_rise_v = 1
let trip_fall_v = 1
meas tran trip_rise_v find diff when v(out)=$&half rise=1 td=4u
meas tran trip_fall_v find diff when v(out)=$&half fall=1 td=4u
if abs(trip_rise_v) > 0.5 or abs(trip_fall_v) > 0.5
  echo "hysteresis_mv = 1000"
  quit 1
end
let hysteresis_mv = 1000 * (trip_rise_v - trip_fall_v)
echo "hysteresis_mv = $&hysteresis_mv"
.endc
.end
