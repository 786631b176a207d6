dunlink envdet: envelope step of the drawn detector alone for a 20% ASK step at a 1 V tank

.param tank_vpk = 1
.param ten = 0.5u
.param tready = {ten + 2.5u}
.param tdown = 6u
.param tup = 8u
.param tstop = 10u
* Every level is read over the last 7 carrier cycles before a step or the end
.param window = 0.516u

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

* DETECTOR, WITH THE TOP'S WIRE LOADS ON ITS OUTPUTS
xdut tank_p tank_n env ref ibias ibboost ready enh enhb 0 vddh 0 dunlink_envdet
cwire_env env 0 10f
cwire_ref ref 0 10f

.tran 2.5n {tstop} 0 2.5n

.csparam tdown = {tdown}
.csparam tup = {tup}
.csparam tstop = {tstop}
.csparam window = {window}

.control
save v(env) v(tank_p) v(tank_n)
run
let tank = v(tank_p) - v(tank_n)
let first_from = tdown - window
let low_from = tup - window
let last_from = tstop - window
meas tran tank_max max tank from=$&first_from to=$&tdown
meas tran high_first avg v(env) from=$&first_from to=$&tdown
meas tran low avg v(env) from=$&low_from to=$&tup
meas tran high_last avg v(env) from=$&last_from to=$&tstop
let down_mv = 1e3 * (high_first - low)
let up_mv = 1e3 * (high_last - low)
let step_mv = min(down_mv, up_mv)
echo "tank_measured_vpk = $&tank_max"
echo "down_mv = $&down_mv"
echo "up_mv = $&up_mv"
echo "step_mv = $&step_mv"
.endc
.end
