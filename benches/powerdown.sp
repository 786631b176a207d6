dunlink powerdown: supply current after a running receiver is disabled and the carrier removed
.include $ROOT/cells/dunlink.spice
.include $ROOT/benches/link.inc
.include $ROOT/cells/dunlink_domain.spice
.include $ROOT/cells/dunlink_logic_gates.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param k = 0.17
.param tank_amplitude = 2
* Open-circuit source peak per volt of tank at k = 0.17, from the link equations (tools/link.py)
.param vsource = {0.3303 * tank_amplitude}
.param ten = 1u
.param toff = 15u
.param tcarrier = {toff + 2u}
.param tstart = {toff + 30u}
.param tstop = {toff + 50u}
.param tedge = 5n

* READER
* The carrier runs until 2 us after en falls and is then ramped off over 1 us.
vcarrier carrier 0 pwl(0 1 {tcarrier} 1 {tcarrier + 1u} 0)
breader drive 0 v = {vsource} * v(carrier) * sin(2 * pi * 13.56meg * time)

* SUPPLIES
vsupl vddl 0 {vdd}
vsuph vddh 0 {vddh}

* PINS
* The part runs with the receiver enabled and code 15 closed, then en, data and code fall
* together at toff.
ven en_s 0 pwl(0 0 {ten} 0 {ten + tedge} {vdd} {toff} {vdd} {toff + tedge} 0)
ren en_s en 1k
vcode code_s 0 pwl(0 0 {ten} 0 {ten + tedge} {vdd} {toff} {vdd} {toff + tedge} 0)
rcode0 code_s code0 1k
rcode1 code_s code1 1k
rcode2 code_s code2 1k
rcode3 code_s code3 1k
rdata code_s data 1k
xdut tank_p tank_n vddl vddh 0 en code0 code1 code2 code3 data rx dunlink
crx rx 0 50f
rclk clk 0 1k
rsend send 0 1k
rsearch search 0 1k

* FRAME LOGIC
* The top holds neither the domain nor the logic yet, so both are placed beside it and wired as
* it will wire them. The clock is stopped throughout, so the logic stays in reset while en is high.
xdomain en vddl_sw reset_b hold bit_clock_sw code_used_sw0 code_used_sw1 code_used_sw2 code_used_sw3
+ hold_h bit_clock code_used0 code_used1 code_used2 code_used3 vddl vddh 0 dunlink_domain
xlogic clk reset_b send data search code0 code1 code2 code3 rx line code_eff0 code_eff1 code_eff2 code_eff3
+ bit_clock_sw code_used_sw0 code_used_sw1 code_used_sw2 code_used_sw3 hold vddl_sw 0 dunlink_logic
xload_line1_p vddl line vddl vddl sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xload_line1_n 0 line 0 0 sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xload_line2_p vddl line vddl vddl sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xload_line2_n 0 line 0 0 sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xload_line3_p vddl line vddl vddl sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xload_line3_n 0 line 0 0 sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xload_line4_p vddl line vddl vddl sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xload_line4_n 0 line 0 0 sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xload_eff0_p vddl code_eff0 vddl vddl sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xload_eff0_n 0 code_eff0 0 0 sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xload_eff1_p vddl code_eff1 vddl vddl sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xload_eff1_n 0 code_eff1 0 0 sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xload_eff2_p vddl code_eff2 vddl vddl sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xload_eff2_n 0 code_eff2 0 0 sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xload_eff3_p vddl code_eff3 vddl vddl sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xload_eff3_n 0 code_eff3 0 0 sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
cload_hold_h hold_h 0 20f
cload_bit_clock bit_clock 0 50f
cload_used0 code_used0 0 50f
cload_used1 code_used1 0 50f
cload_used2 code_used2 0 50f
cload_used3 code_used3 0 50f

.options method=trap
.tran 5n {tstop}

.csparam tstart = {tstart}
.csparam tstop = {tstop}
.csparam toff = {toff}
.csparam tquiet = {tcarrier + 3u}

.control
* STEP BOUNDS
* The 5 ns bound of tstep holds while the part runs and the carrier falls. From 2 us after the
* carrier is gone, nostepsizelimit leaves the step to the truncation error, since only averages of
* leakage follow. resume reads the variable again, and it moved idd_na by 0.03 nA at tt and 0.01 nA
* at ff_hot. The stop must be the first breakpoint, because delete names it by number.
stop when time > $&tquiet
save i(vsupl) i(vsuph) v(rx) v(xdut.ready) v(xdut.g3) v(vddl_sw)
run
delete 1
set nostepsizelimit
resume
meas tran ready_on max v(xdut.ready) from=0 to=$&toff
meas tran gate_on max v(xdut.g3) from=0 to=$&toff
meas tran iddl_avg avg i(vsupl) from=$&tstart to=$&tstop
meas tran iddh_avg avg i(vsuph) from=$&tstart to=$&tstop
meas tran rx_max max v(rx) from=$&tstart to=$&tstop
meas tran rail_on max v(vddl_sw) from=0 to=$&toff
meas tran rail_off max v(vddl_sw) from=$&tstart to=$&tstop
let iddl_na = -iddl_avg * 1e9
let iddh_na = -iddh_avg * 1e9
let idd_na = iddl_na + iddh_na

* A run that never reached the operating state shows nothing about leaving it.
if ready_on lt 1 or gate_on lt 1 or rail_on lt 1
  echo "the receiver or the switched rail did not reach its running state before en fell"
  let idd_na = 1e6
end
echo "iddl_na = $&iddl_na"
echo "iddh_na = $&iddh_na"
echo "idd_na = $&idd_na"
echo "rx_max_v = $&rx_max"
echo "ready_on_v = $&ready_on"
echo "rail_off_v = $&rail_off"
.endc
.end
