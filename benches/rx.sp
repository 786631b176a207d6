dunlink rx: receive-path current with a 2 V carrier at code 0
.include $ROOT/cells/dunlink.spice
.include $ROOT/benches/link.inc

.param tank_amplitude = 2
.param k = 0.17
* Open-circuit source peak per volt of tank at k = 0.17, from the link equations (tools/link.py)
.param vsource = {0.3303 * tank_amplitude}
.param ten = 1u
* 54 carrier cycles, a whole number, after the receiver has settled
.param tavg = {54 / 13.56meg}
.param tstart = 16u
.param tstop = {tstart + tavg}

* READER
vreader drive 0 sin(0 {vsource} 13.56meg)

* SUPPLIES
vsupl vddl 0 {vdd}
vsuph vddh 0 {vddh}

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

.tran 2.5n {tstop} 0 2.5n

.csparam tstart = {tstart}
.csparam tstop = {tstop}

.control
save i(vsupl) i(vsuph) v(tank_p) v(tank_n)
run
meas tran iddl_avg avg i(vsupl) from=$&tstart to=$&tstop
meas tran iddh_avg avg i(vsuph) from=$&tstart to=$&tstop
let tankd = v(tank_p) - v(tank_n)
meas tran tank_max max tankd from=$&tstart to=$&tstop
let iddl_ua = -iddl_avg * 1e6
let iddh_ua = -iddh_avg * 1e6
let idd_ua = iddl_ua + iddh_ua
echo "tank_measured_vpk = $&tank_max"
echo "iddl_ua = $&iddl_ua"
echo "iddh_ua = $&iddh_ua"
echo "idd_ua = $&idd_ua"
.endc
.end
