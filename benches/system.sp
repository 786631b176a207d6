dunlink system: downlink word then uplink word at k = 0.17, from power-down
.include $ROOT/cells/dunlink.spice
.include $ROOT/benches/link.inc
.include $ROOT/benches/frames.inc

.param tank_amplitude = 2
.param k = 0.17
* Open-circuit source peak per volt of tank at k = 0.17, from the link equations (tools/link.py)
.param vsource = {0.3303 * tank_amplitude}
.param ten = 2u
.param tdown = {ten + 10u}
.param tup = 140u
.param tstop = {tup + 16 * 4u + 1u}

* READER
breader drive 0 v = {vsource} * v(askframe) * sin(2 * pi * 13.56meg * time)

* SUPPLIES
vsupl vddl_s 0 {vdd}
rsupl vddl_s vddl 1
vsuph vddh_s 0 {vddh}
rsuph vddh_s vddh 1

* PINS
* Code 8 is held on the code pins, and the uplink word arrives on data.
ven en_s 0 pwl(0 0 {ten} 0 {ten + 5n} {vdd})
ren en_s en 1k
vcode3 code3_s 0 {vdd}
rcode3 code3_s code3 1k
rcode0 code0 0 1k
rcode1 code1 0 1k
rcode2 code2 0 1k
rdata dataframe data 1k
xdut tank_p tank_n vddl vddh 0 en code0 code1 code2 code3 data rx dunlink
crx rx 0 50f

* Gear damps the two resonators numerically and reads the uplink step about 2.7 points high at
* 2.5 ns steps. The trapezoidal rule at 1 ns reads it within 0.3 point of a 0.1 ns run.
* The default Sparse solver factors this circuit about seven times slower at -20 C than at 27 C, so
* KLU is used. With reltol 1e-3 it moved no figure by more than 0.005 point or 2 mV at tt, ss_cold
* and ff_hot.
.options method=trap reltol=1e-3 klu
.tran 1n {tstop}

.csparam tdown = {tdown}
.csparam tfine = {tdown + 31 * 4u}
.csparam tquiet = {tdown - 3u}
.csparam tup_cs = {tup}

.control
* TWO STEP BOUNDS
* Only the uplink word needs the 1 ns bound. With nostepsizelimit set, ngspice bounds the step by a
* fiftieth of the run, so the downlink frame runs on the truncation error alone, held at trtol 1 in
* place of 7. resume reads the variable and the options again, and the same transient goes on from
* the end of the downlink frame with the 1 ns of tstep, 4 us before the uplink word. At tt this
* left every figure of the uplink word as it was and moved the latency by 2.3 ns and env_step_mv by
* 0.06 mV. The stop must be the first breakpoint, because delete names it by number.
set nostepsizelimit
option trtol=1
stop when time > $&tfine
save v(rx) v(xdut.env) v(xdut.ref) v(tank_p) v(tank_n) i(vprim) v(vddh)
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

run
delete 1
unset nostepsizelimit
option trtol=7
resume
let tankd = v(tank_p) - v(tank_n)
meas tran tank_max max tankd from=$&tquiet to=$&tdown
echo "tank_measured_vpk = $&tank_max"

* Switch and driver voltages, and bit 3 drains once opened
* A drain name that the netlist lacks leaves the placeholder in place, so the drains found are
* counted, and fewer than 30 voids every drain figure.
let first_open = 0
meas tran first_open when v(xdut.g3)=1 fall=1 from=$&tup_cs >> measures.txt
let open = (time ge first_open) and (v(xdut.g3) lt 0.5)
let hv_vgs_max_v = 0
let off_drain_min_v = 0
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
        let stress = max(stress, vecmax(abs(gate - drain)))
        if $bit eq 3
          let off_drain_min_v = min(off_drain_min_v, vecmin(drain * open))
        end
      end
    end
  end
  let hv_vgs_max_v = max(hv_vgs_max_v, stress)
end
if drains_found lt 30
  echo "found $&drains_found of the 30 drains"
  let hv_vgs_max_v = 99
  let off_drain_min_v = -99
end
if first_open lt tup_cs
  echo "bit 3 never opened during the uplink word"
  let off_drain_min_v = -99
end
echo "off_drain_min_v = $&off_drain_min_v"
echo "drains_found = $&drains_found"
echo "hv_vgs_max_v = $&hv_vgs_max_v"
let rx = v(rx)
let env = v(xdut.env)
let ref = v(xdut.ref)
let tank = tankd
let iprim = i(vprim)
set wr_singlescale
set wr_vecnames
wrdata downlink.txt rx env ref tank
wrdata uplink.txt iprim
.endc
.end
