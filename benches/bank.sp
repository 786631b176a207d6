dunlink bank: code 0 to code 8 with the bank alone in the link, k = 0.17
.include $ROOT/benches/link.inc
.include $ROOT/cells/dunlink_lsdrv.spice

.param tank_vpk = 3
.param k = 0.17
* Open-circuit source peak per volt of tank at k = 0.17, from the link equations (tools/link.py)
.param vsource = {0.3303 * tank_vpk}
.param period = {1 / 13.56meg}
.param tavg = {27 * period} $ whole carrier cycles
.param tcode8 = 5u $ the primary overshoots until the secondary has rung up
.param tedge = 5n
.param tsettle = 3u
.param tstop = {tcode8 + tedge + tsettle + tavg}
.csparam tavg = {tavg}
.csparam tcode8 = {tcode8}
.csparam tstop = {tstop}

* READER
vreader drive 0 sin(0 {vsource} 13.56meg)

* REST OF THE TOP
* The detector inputs and tank feeds of the whole circuit. The schematic top, enabled at code 0,
* loads the tank with 101 fF (differential, small-signal at 13.56 MHz, tt) and its bank alone
* with 23 fF, which leaves 78 fF, or 156 fF from each node to ground.
crest_p tank_p 0 156f
crest_n tank_n 0 156f

* SUPPLIES
vsupl vddl 0 {vdd}
vsuph vddh 0 {vddh}

* GATES
* The bank's own drivers, so the gates see their real level and edges. Code 8 arrives on code3
* with data and en held high.
ven en 0 {vdd}
vdata data 0 {vdd}
vcode3 code3_s 0 pwl(0 0 {tcode8} 0 {tcode8 + tedge} {vdd})
rcode3 code3_s code3 1k
xdrv0 en data 0 g0 rail0 vddl vddh 0 dunlink_lsdrv
xdrv1 en data 0 g1 rail1 vddl vddh 0 dunlink_lsdrv
xdrv2 en data 0 g2 rail2 vddl vddh 0 dunlink_lsdrv
xdrv3 en data code3 g3 rail3 vddl vddh 0 dunlink_lsdrv
xline0 g0 0 cap_cmim w=16.3u l=16.3u
xline1 g1 0 cap_cmim w=15.3u l=15.3u
xline2 g2 0 cap_cmim w=13.2u l=13.2u
xline3 g3 0 cap_cmim w=6.8u l=6.8u
xdut tank_p tank_n g0 g1 g2 g3 0 dunlink_bank

* Gear adds numerical loss to the two Q = 90 resonators and reads the step high. The trapezoidal
* rule at 0.5 ns reads it 0.05 point above a run at 0.25 ns, at half the time.
.options method=trap
.tran 0.5n {tstop} 0 0.5n

.control
save v(tank_p) v(tank_n) v(prim) i(vprim) v(g3)
run

* CODE 0
let tfrom = tcode8 - tavg
let tank = v(tank_p) - v(tank_n)
let power_in = v(prim) * i(vprim)
let power_load = (v(tank_p)^2 + v(tank_n)^2) / 1089
let irms_code0 = 0
let irms_code8 = 0
let tank_max = 0
meas tran irms_code0 rms i(vprim) from=$&tfrom to=$&tcode8
meas tran tank_max max tank from=$&tfrom to=$&tcode8
meas tran pprim avg power_in from=$&tfrom to=$&tcode8
meas tran pload avg power_load from=$&tfrom to=$&tcode8

* CODE 8
let tfrom = tstop - tavg
meas tran irms_code8 rms i(vprim) from=$&tfrom to=$&tstop
meas tran tank8_max max tank from=$&tfrom to=$&tstop
meas tran gate_v avg v(g3) from=$&tfrom to=$&tstop

* A failed measure leaves its zero, and the figures are then not printed
if (irms_code0 gt 0) & (irms_code8 gt 0) & (tank_max gt 0)
  let step_pct = 100 * (irms_code8 / irms_code0 - 1)
  let efficiency_pct = 100 * pload / pprim
  echo "tank_vpk = $&tank_max"
  echo "tank_code8_vpk = $&tank8_max"
  echo "step_pct = $&step_pct"
  echo "efficiency_pct = $&efficiency_pct"
else
  echo "bank: a measure failed"
end
.endc
.end
