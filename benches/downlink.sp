dunlink downlink: ASK word at k = 0.04 from power-down
.include $ROOT/cells/dunlink.spice
.include $ROOT/benches/link.inc
.include $ROOT/benches/frames.inc

.param k = 0.04
.param ten = 2u
.param tdown = {ten + 10u}
.param tup = 1
.param tstop = {tdown + 31 * 4u + 1u}

* READER
* Open-circuit source peak per volt of tank at k = 0.04, from the link equations (tools/link.py)
breader drive 0 v = 0.7078 * {tank_vpk} * v(askframe) * sin(2 * pi * 13.56meg * time)

* SUPPLIES
vsupl vddl_s 0 {vdd}
rsupl vddl_s vddl 1
vsuph vddh_s 0 {vddh}
rsuph vddh_s vddh 1

* PINS
ven en_s 0 pwl(0 0 {ten} 0 {ten + 5n} {vdd})
ren en_s en 1k
rcode0 code0 0 1k
rcode1 code1 0 1k
rcode2 code2 0 1k
rcode3 code3 0 1k
rdata data 0 1k
xdut tank_p tank_n vddl vddh 0 en code0 code1 code2 code3 data rx dunlink
crx rx 0 50f

* Gear damps the two resonators numerically and would shorten the link's response, so the
* trapezoidal rule is used. Against 2.5 ns at reltol 1e-4, its 3 ns steps at 1e-3 with KLU lowered
* env_step_mv by at most 0.22 mV (a tenth of its margin is 0.41 mV) at tt, ss_cold and ff_hot.
.options method=trap reltol=1e-3 klu
.tran 3n {tstop} 0 3n

.csparam tdown = {tdown}
.csparam tquiet = {tdown - 3u}

.control
save v(rx) v(xdut.env) v(xdut.ref) v(tank_p) v(tank_n)
run
let tankd = v(tank_p) - v(tank_n)
meas tran tank_max max tankd from=$&tquiet to=$&tdown
echo "tank_measured_vpk = $&tank_max"
let rx = v(rx)
let env = v(xdut.env)
let ref = v(xdut.ref)
let tank = tankd
set wr_singlescale
set wr_vecnames
wrdata downlink.txt rx env ref tank
.endc
.end
