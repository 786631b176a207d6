dunlink powerdown: supply current with en low, no carrier, code 0
.include $ROOT/cells/dunlink.spice
.include $ROOT/benches/link.inc

.param k = 0.17
.param tstart = 40u
.param tstop = 60u

* READER
* The reader is off, so its source is a short behind the 50 ohm.
vreader drive 0 0

* SUPPLIES
vsupl vddl 0 {vdd}
vsuph vddh 0 {vddh}

* PINS
ren en 0 1k
rcode0 code0 0 1k
rcode1 code1 0 1k
rcode2 code2 0 1k
rcode3 code3 0 1k
rdata data 0 1k
xdut tank_p tank_n vddl vddh 0 en code0 code1 code2 code3 data rx dunlink
crx rx 0 50f

.tran 100n {tstop}

.csparam tstart = {tstart}
.csparam tstop = {tstop}

.control
save i(vsupl) i(vsuph) v(rx)
run
meas tran iddl_avg avg i(vsupl) from=$&tstart to=$&tstop
meas tran iddh_avg avg i(vsuph) from=$&tstart to=$&tstop
meas tran rx_max max v(rx) from=$&tstart to=$&tstop
let iddl_na = -iddl_avg * 1e9
let iddh_na = -iddh_avg * 1e9
let idd_na = iddl_na + iddh_na
echo "iddl_na = $&iddl_na"
echo "iddh_na = $&iddh_na"
echo "idd_na = $&idd_na"
echo "rx_max_v = $&rx_max"
.endc
.end
