dunlink envdet: envelope step of the drawn detector alone for a 20% ASK step at a 1 V tank, and ref's hold

.param tank_vpk = 1
.param ten = 0.5u
.param tready = {ten + 2.5u}
.param tdown = 6u
.param tup = 8u
.param tlast = 10u
* Every level is read over the last 7 carrier cycles before a step or tlast
.param window = 0.516u
* ref's hold opens for 3 us once the envelope is back at its full level
.param topen = 10.5u
.param tclose = {topen + 3u}
.param tstop = {tclose + 0.6u}

* TANK
* Ideal differential sources behind the source and load resistances of the startup bench, scaled
* so that the tank nodes themselves carry tank_vpk
vkey key 0 pwl(0 1 {tdown} 1 {tdown + 50n} 0.8 {tup} 0.8 {tup + 50n} 1)
btank_p src_p 0 v = {tank_vpk / 2 * 1189 / 1089} * v(key) * sin(2 * pi * 13.56meg * time)
btank_n src_n 0 v = {-tank_vpk / 2 * 1189 / 1089} * v(key) * sin(2 * pi * 13.56meg * time)
rtank_p src_p tank_p 100
rtank_n src_n tank_n 100
rload_p tank_p 0 1089
rload_n tank_n 0 1089

* SUPPLY, BIAS AND ENABLES
* The detector has no vdd pin, so en and the ready delay are driven at vdd and taken to vddh by
* ideal level shifts, as the bias block does in the macro.
vsuph vddh 0 {vddh}
vsupl vddl 0 {vdd}
ven en 0 pwl(0 0 {ten} 0 {ten + 5n} {vdd})
vdelay delay 0 pwl(0 0 {tready} 0 {tready + 5n} {vdd})
ibias vddh ibias pwl(0 0 {ten} 0 {ten + 50n} 1u)
* The boost copies run out of headroom once the detector opens its switch, as the bias block's
* mirror does; an ideal source would drive the open node far above VDDH.
bboost vddh ibboost i = 3u * min(1, max(0, (time - ten) / 50n)) * tanh(max(v(vddh, ibboost), 0) / 0.1)
benh enh_s 0 v = v(en) / v(vddl) * {vddh}
renh enh_s enh 1k
benhb enhb_s 0 v = (1 - v(en) / v(vddl)) * {vddh}
renhb enhb_s enhb 1k
bready ready_s 0 v = v(delay) / v(vddl) * {vddh}
rready ready_s ready 1k
* refhold as a VDDH level shifter would drive it
vrefhold refhold_s 0 pwl(0 0 {topen} 0 {topen + 5n} {vddh} {tclose} {vddh} {tclose + 5n} 0)
rrefhold refhold_s refhold 5k

* DETECTOR, WITH THE TOP'S WIRE LOADS ON ITS OUTPUTS
xdut tank_p tank_n env ref ibias ibboost ready enh enhb refhold vddh 0 dunlink_envdet
cwire_env env 0 10f
cwire_ref ref 0 10f

.tran 2.5n {tstop} 0 2.5n

.csparam tdown = {tdown}
.csparam tup = {tup}
.csparam tlast = {tlast}
.csparam window = {window}
.csparam topen = {topen}
.csparam tclose = {tclose}

.control
save v(env) v(ref) v(tank_p) v(tank_n)
run
let tank = v(tank_p) - v(tank_n)
let first_from = tdown - window
let low_from = tup - window
let last_from = tlast - window
meas tran tank_max max tank from=$&first_from to=$&tdown
meas tran high_first avg v(env) from=$&first_from to=$&tdown
meas tran low avg v(env) from=$&low_from to=$&tup
meas tran high_last avg v(env) from=$&last_from to=$&tlast
let down_mv = 1e3 * (high_first - low)
let up_mv = 1e3 * (high_last - low)
let step_mv = min(down_mv, up_mv)
echo "tank_measured_vpk = $&tank_max"
echo "down_mv = $&down_mv"
echo "up_mv = $&up_mv"
echo "step_mv = $&step_mv"

* REFERENCE HOLD
* ref is flat while held, so the opening step is read 0.1 us after the edge, and the drift from
* there to the closing edge. After closing, ref follows env again, and its line from 0.1 to 0.5 us
* is taken back to the edge.
let open_before = topen - 10n
let open_after = topen + 100n
let close_before = tclose - 10n
let close_near = tclose + 100n
let close_far = tclose + 500n
let close_from = tclose - window
meas tran ref_open_before find v(ref) at=$&open_before
meas tran ref_open_after find v(ref) at=$&open_after
meas tran ref_close_before find v(ref) at=$&close_before
meas tran ref_close_near find v(ref) at=$&close_near
meas tran ref_close_far find v(ref) at=$&close_far
meas tran env_close avg v(env) from=$&close_from to=$&tclose
let ref_close_after = ref_close_near - (ref_close_far - ref_close_near) / 4
let refhold_open_mv = 1e3 * (ref_open_after - ref_open_before)
let refhold_close_mv = 1e3 * (ref_close_after - ref_close_before)
let refhold_step_mv = max(abs(refhold_open_mv), abs(refhold_close_mv))
let refhold_drift_mv = 1e3 * abs(ref_close_before - ref_open_after)
let refhold_offset_mv = 1e3 * (env_close - ref_close_before)
echo "refhold_open_mv = $&refhold_open_mv"
echo "refhold_close_mv = $&refhold_close_mv"
echo "refhold_step_mv = $&refhold_step_mv"
echo "refhold_drift_mv = $&refhold_drift_mv"
echo "refhold_offset_mv = $&refhold_offset_mv"
.endc
.end
