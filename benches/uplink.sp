dunlink uplink: code 0, code 8 and code 15 opened at both tank phases, k = 0.17
.include $ROOT/cells/dunlink.spice
.include $ROOT/benches/link.inc

.param tank_vpk = 3
.param k = 0.17
* Open-circuit source peak per volt of tank at k = 0.17, from the link equations (tools/link.py)
.param vsource = {0.3303 * tank_vpk}
.param period = {1 / 13.56meg}
.param tavg = {27 * period} $ whole carrier cycles
.param ten = 0.2u
.param tcode8 = 3u
.param tcode15 = 6u
.param topen_neg = 7.5u
.param tclose = 9u
.param topen_pos = 10.5u
.param tstop = 12u
.param tedge = 5n
.csparam period = {period}
.param tavg_cs = {tavg}
.csparam tavg = {tavg_cs}
.csparam tcode8 = {tcode8}
.csparam tcode15 = {tcode15}
.csparam topen_neg = {topen_neg}
.csparam topen_pos = {topen_pos}
.csparam tclose = {tclose}
.csparam tstop = {tstop}

* READER
vreader drive 0 sin(0 {vsource} 13.56meg)

* SUPPLIES
vsupl vddl_s 0 {vdd}
rsupl vddl_s vddl 1
vsuph vddh_s 0 {vddh}
rsuph vddh_s vddh 1

* PINS
ven en_s 0 pwl(0 0 {ten} 0 {ten + tedge} {vdd})
ren en_s en 1k
vdata data_s 0 pwl(0 {vdd} {topen_neg} {vdd} {topen_neg + tedge} 0 {tclose} 0 {tclose + tedge} {vdd}
+ {topen_pos} {vdd} {topen_pos + tedge} 0)
rdata data_s data 1k
vcode3 code3_s 0 pwl(0 0 {tcode8} 0 {tcode8 + tedge} {vdd})
rcode3 code3_s code3 1k
vcode_low code_low_s 0 pwl(0 0 {tcode15} 0 {tcode15 + tedge} {vdd})
rcode0 code_low_s code0 1k
rcode1 code_low_s code1 1k
rcode2 code_low_s code2 1k
xdut tank_p tank_n vddl vddh 0 en code0 code1 code2 code3 data rx dunlink
crx rx 0 50f

* Gear at 2.5 ns steps adds enough numerical loss to the two Q = 90 resonators to read the code-8
* step 2.7 points high on the bare link, so the trapezoidal rule is used. At 0.5 ns it read every
* figure within 0.006 point and 3 mV of Gear at 0.25 ns at tt, ss_cold and ff_hot, while at 1 ns
* its frequency warping read the step 0.18 point high. KLU moved no figure by more than 0.4 mV or
* 0.001 point.
.options klu method=trap
.tran 0.5n {tstop} 0 0.5n

.control
save v(tank_p) v(tank_n) v(prim) i(vprim) v(vddh)
foreach bit 0 1 2 3
  save v(xdut.xdrv{$bit}.sel) v(xdut.xdrv{$bit}.sel_n) v(xdut.xdrv{$bit}.shift_a) v(xdut.xdrv{$bit}.shift_b)
  save v(xdut.g{$bit}) v(xdut.rail{$bit}) v(xdut.xdrv{$bit}.drive1) v(xdut.xdrv{$bit}.drive2)
  foreach j 0 1 2 3 4 5 6 7
    let unit = $j
    if unit lt 2^$bit
      save v(xdut.xbank.d{$bit}_{$j}_p) v(xdut.xbank.d{$bit}_{$j}_n)
    end
  end
end
* The openings are timed by the gate passing 1 V, where the channel has nearly let go.
let vopen = 1

* PILOT RUN
* The delay from data to the opening and the tank phase move with the corner and with each
* opening's history, so a pilot run measures both at each opening, and the full run places the
* openings on the tank_p peaks.
let tpilot = topen_pos + 0.8u
tran 1n $&tpilot 0 1n
let tfrom = topen_neg - 2 * period
let tto = topen_neg - period
meas tran pilot_neg min_at v(tank_p) from=$&tfrom to=$&tto >> measures.txt
meas tran pilot_mid_neg when v(xdut.g3)=$&vopen fall=1 from=$&topen_neg >> measures.txt
let tfrom = topen_pos - 2 * period
let tto = topen_pos - period
meas tran pilot_pos max_at v(tank_p) from=$&tfrom to=$&tto >> measures.txt
meas tran pilot_mid_pos when v(xdut.g3)=$&vopen fall=1 from=$&topen_pos >> measures.txt
let delay_neg = pilot_mid_neg - topen_neg
let delay_pos = pilot_mid_pos - topen_pos
let cycles_neg = floor((topen_neg + delay_neg - pilot_neg) / period + 0.5)
let cycles_pos = floor((topen_pos + delay_pos - pilot_pos) / period + 0.5)
let open_neg = pilot_neg + cycles_neg * period - delay_neg
let open_pos = pilot_pos + cycles_pos * period - delay_pos
alterparam topen_neg = $&open_neg
alterparam topen_pos = $&open_pos
reset

* FULL RUN
run
let tfrom = tcode8 - tavg
meas tran irms_code0 rms i(vprim) from=$&tfrom to=$&tcode8 >> measures.txt
let power_in = v(prim) * i(vprim)
let power_load = (v(tank_p)^2 + v(tank_n)^2) / 1089
let tank = v(tank_p) - v(tank_n)
meas tran pprim avg power_in from=$&tfrom to=$&tcode8 >> measures.txt
meas tran pload avg power_load from=$&tfrom to=$&tcode8 >> measures.txt
meas tran tank_max max tank from=$&tfrom to=$&tcode8 >> measures.txt
let tfrom = tcode15 - tavg
meas tran irms_code8 rms i(vprim) from=$&tfrom to=$&tcode15 >> measures.txt
let step_pct = 100 * (irms_code8 / irms_code0 - 1)

* Switch gate over the code-8 window, where Ron sets the step
* The gates are still on their rhigh tail here, so the lowest level is at the window's start.
* A failed measure leaves -1, which no closed gate reads.
let gate_high_v = -1
let gate_end_v = -1
meas tran gate_high_v min v(xdut.g3) from=$&tfrom to=$&tcode15 >> measures.txt
meas tran gate_end_v find v(xdut.g3) at=$&tcode15 >> measures.txt
let efficiency_pct = 100 * pload / pprim

* Openings against the tank_p peaks
* A failed measure keeps these placeholders, which void the opening figures below.
let mid_neg = 0
let mid_pos = 0
let peak_neg = 1
let peak_pos = 1
meas tran mid_neg when v(xdut.g3)=$&vopen fall=1 from=$&topen_neg >> measures.txt
meas tran mid_pos when v(xdut.g3)=$&vopen fall=1 from=$&topen_pos >> measures.txt
let tfrom = mid_neg - period / 2
let tto = mid_neg + period / 2
meas tran peak_neg min_at v(tank_p) from=$&tfrom to=$&tto >> measures.txt
let tfrom = mid_pos - period / 2
let tto = mid_pos + period / 2
meas tran peak_pos max_at v(tank_p) from=$&tfrom to=$&tto >> measures.txt
let misalign_ns = 1e9 * max(abs(mid_neg - peak_neg), abs(mid_pos - peak_pos))

* Open drains, switch voltages and driver stages
* A drain name that the netlist lacks leaves the placeholder in place, so the drains found are
* counted, and fewer than 30 voids every drain figure.
let open = ((time ge topen_neg) and (time le tclose)) or (time ge topen_pos)
let off_drain_max_v = 0
let off_drain_min_v = 0
let hv_vgs_max_v = 0
let drains_found = 0
* The pairs are the gate and each other terminal of every driver device and switch.
foreach bit 0 1 2 3
  let sel = v(xdut.xdrv{$bit}.sel)
  let sel_n = v(xdut.xdrv{$bit}.sel_n)
  let rail = v(xdut.rail{$bit})
  let shift_a = v(xdut.xdrv{$bit}.shift_a)
  let shift_b = v(xdut.xdrv{$bit}.shift_b)
  let drive1 = v(xdut.xdrv{$bit}.drive1)
  let drive2 = v(xdut.xdrv{$bit}.drive2)
  let gate = v(xdut.g{$bit})
  let stress = vecmax(abs(v(vddh) - rail))
  let stress = max(stress, vecmax(abs(rail - shift_a)))
  let stress = max(stress, vecmax(abs(rail - shift_b)))
  let stress = max(stress, vecmax(abs(shift_a - shift_b)))
  let stress = max(stress, vecmax(abs(shift_a)))
  let stress = max(stress, vecmax(abs(shift_b)))
  let stress = max(stress, vecmax(abs(sel - shift_a)))
  let stress = max(stress, vecmax(abs(sel_n - shift_b)))
  let stress = max(stress, vecmax(abs(shift_b - drive1)))
  let stress = max(stress, vecmax(abs(rail - drive1)))
  let stress = max(stress, vecmax(abs(drive1)))
  let stress = max(stress, vecmax(abs(drive1 - drive2)))
  let stress = max(stress, vecmax(abs(gate - drive2)))
  let stress = max(stress, vecmax(abs(gate)))
  foreach j 0 1 2 3 4 5 6 7
    let unit = $j
    if unit lt 2^$bit
      foreach side p n
        let drain = 0
        let drain = v(xdut.xbank.d{$bit}_{$j}_$side)
        if length(drain) gt 1
          let drains_found = drains_found + 1
        end
        let off_drain_max_v = max(off_drain_max_v, vecmax(drain * open))
        let off_drain_min_v = min(off_drain_min_v, vecmin(drain * open))
        let stress = max(stress, vecmax(abs(gate - drain)))
      end
    end
  end
  let hv_vgs_max_v = max(hv_vgs_max_v, stress)
end
if drains_found lt 30
  echo "found $&drains_found of the 30 drains"
  let off_drain_max_v = 99
  let off_drain_min_v = -99
  let hv_vgs_max_v = 99
end

* An opening more than an eighth of a period off its peak voids the opening figures
if misalign_ns gt 1e9 * period / 8
  echo "openings missed the tank_p peaks by $&misalign_ns ns"
  let off_drain_max_v = 99
  let off_drain_min_v = -99
end

echo "tank_vpk = $&tank_max"
echo "step_pct = $&step_pct"
echo "efficiency_pct = $&efficiency_pct"
echo "gate_high_v = $&gate_high_v"
echo "gate_end_v = $&gate_end_v"
echo "off_drain_max_v = $&off_drain_max_v"
echo "off_drain_min_v = $&off_drain_min_v"
echo "hv_vgs_max_v = $&hv_vgs_max_v"
echo "drains_found = $&drains_found"
.endc
.end
