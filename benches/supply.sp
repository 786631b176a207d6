dunlink supply: both supply orders under a 3 V carrier, k = 0.17
.include $ROOT/cells/dunlink.spice
.include $ROOT/benches/link.inc

.param tank_vpk = 3
.param k = 0.17
* Open-circuit source peak per volt of tank at k = 0.17, from the link equations (tools/link.py)
.param vsource = {0.3303 * tank_vpk}
.param tramp = 3u
.param tvddh = 0.5u
.param tvddl = 9u
.param tstop = 14u
* 54 carrier cycles with VDDH up and VDDL still absent
.param tavg = {54 / 13.56meg}
.param tavg_cs = {tavg}
.csparam tavg = {tavg_cs}
.param tquiet = {tvddh + tramp + 1u}
.csparam tquiet = {tquiet}
.csparam tstop = {tstop}

* READER
vreader drive 0 sin(0 {vsource} 13.56meg)

* SUPPLIES
vsupl vddl_s 0 pwl(0 0 {tvddl} 0 {tvddl + tramp} {vdd})
rsupl vddl_s vddl 10
vsuph vddh_s 0 pwl(0 0 {tvddh} 0 {tvddh + tramp} {vddh})
rsuph vddh_s vddh 10

* PINS
* Data and code follow VDDL as a PMIC output would, and en stays low.
ren en 0 1k
rdata vddl_s data 1k
rcode0 vddl_s code0 1k
rcode1 vddl_s code1 1k
rcode2 vddl_s code2 1k
rcode3 vddl_s code3 1k
xdut tank_p tank_n vddl vddh 0 en code0 code1 code2 code3 data rx dunlink
crx rx 0 50f

* KLU left every figure as it was to four digits at tt, ss_cold and ff_hot. Gear at reltol 1e-4
* rejected nearly a third of its steps and damped the tank to 2.973 to 2.977 V. The trapezoidal rule
* at 1e-3 holds it at 2.994 V in half the time, and moved gate_max_v by 0.9 mV and iddh_ua by less
* than 0.0001 uA on the five samples.
.options klu method=trap reltol=1e-3
.tran 2.5n {tstop} 0 2.5n

.control
save v(tank_p) v(tank_n) i(vsuph) v(xdut.g0) v(xdut.g1) v(xdut.g2) v(xdut.g3)

* VDDH FIRST
run
let tto = tquiet + tavg
meas tran iddh_avg avg i(vsuph) from=$&tquiet to=$&tto >> measures.txt
let tank = v(tank_p) - v(tank_n)
meas tran tank_max max tank from=$&tquiet to=$&tto >> measures.txt
let gate_first = vecmax(v(xdut.g0))
foreach bit 1 2 3
  let peak = vecmax(v(xdut.g{$bit}))
  let gate_first = (peak gt gate_first) * peak + (peak le gate_first) * gate_first
end
let iddh_ua = -1e6 * iddh_avg
set iddh_ua = $&iddh_ua
set tank_vpk = $&tank_max
set gate_first = $&gate_first

* VDDL FIRST
alterparam tvddl = 0.5u
alterparam tvddh = 4.5u
alterparam tstop = 10u
reset
run
let gate_second = vecmax(v(xdut.g0))
foreach bit 1 2 3
  let peak = vecmax(v(xdut.g{$bit}))
  let gate_second = (peak gt gate_second) * peak + (peak le gate_second) * gate_second
end
let gate_first = $gate_first
let gate_max_v = (gate_first gt gate_second) * gate_first + (gate_first le gate_second) * gate_second

echo "tank_vpk = $tank_vpk"
echo "gate_max_v = $&gate_max_v"
echo "iddh_ua = $iddh_ua"
.endc
.end
