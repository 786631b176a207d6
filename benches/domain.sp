dunlink domain: the frame logic powered up on its switched rail, once from its worst state and once after a short en-low
.include $ROOT/cells/dunlink_domain.spice
.include $ROOT/cells/dunlink_logic_gates.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param tedge = 3n
.param ten1 = 0.2u
.param tcheck1 = {ten1 + 0.5u}
.param toff = 1.5u
.param tcode = {toff + 1u}
.param ten2 = {toff + 2u}
.param tcheck2 = {ten2 + 0.5u}
.param tstop = {tcheck2 + 0.1u}
.param tramp = 0.35u

* SUPPLIES
* The logic draws from vddl_sw through vlogic, so its own current is read apart from the decap's.
vsupl vddl 0 {vdd}
vsuph vddh 0 {vddh}
vlogic vddl_sw logic_vdd 0

* CLOCK
* clk is held low. ngspice stops with "timestep too small" at clock edges once the gate netlist is
* out of reset, with every integration method and tolerance tried, so the power-up checks rest on
* the asynchronous power-good reset and the isolation, which need no clock.
vclk clk 0 0

* PINS
* search is high at the first power-up and low at the second. code is 5 at the first and 10 at
* the second, so every bit of code_used must move. search and code change while en is low.
ven en_s 0 pwl(0 0 {ten1} 0 {ten1 + tedge} {vdd} {toff} {vdd} {toff + tedge} 0 {ten2} 0 {ten2 + tedge} {vdd})
ren en_s en 1k
vsearch search_s 0 pwl(0 {vdd} {toff} {vdd} {toff + tedge} 0)
rsearch search_s search 1k
rsend send 0 1k
rdata data 0 1k
vcode_a code_a 0 pwl(0 {vdd} {tcode} {vdd} {tcode + tedge} 0)
vcode_b code_b 0 pwl(0 0 {tcode} 0 {tcode + tedge} {vdd})
rcode0 code_a code0 1k
rcode1 code_b code1 1k
rcode2 code_a code2 1k
rcode3 code_b code3 1k
rrx rx_data 0 1k

* DOMAIN AND LOGIC
xdomain en vddl_sw reset_b hold bit_clock_sw code_used_sw0 code_used_sw1 code_used_sw2 code_used_sw3
+ hold_h bit_clock code_used0 code_used1 code_used2 code_used3 vddl vddh 0 dunlink_domain
xlogic clk reset_b send data search code0 code1 code2 code3 rx_data line code_eff0 code_eff1 code_eff2 code_eff3
+ bit_clock_sw code_used_sw0 code_used_sw1 code_used_sw2 code_used_sw3 hold logic_vdd 0 dunlink_logic

* LOADS
* line goes to the data inputs of four drivers and each code_eff bit to the code input of one,
* about 2.5 fF of hv gate each, so caps with some wiring stand in for them.
cline line 0 20f
ceff0 code_eff0 0 5f
ceff1 code_eff1 0 5f
ceff2 code_eff2 0 5f
ceff3 code_eff3 0 5f
cbit_clock bit_clock 0 50f
cused0 code_used0 0 50f
cused1 code_used1 0 50f
cused2 code_used2 0 50f
cused3 code_used3 0 50f
chold_h hold_h 0 20f

* WORST STATES
* The rail still holds its charge from before en fell. The search has finished at code 15 and is
* still marked busy, a trial and hold are on, the reset synchroniser reads released, the
* encoder sits in the first half of a 1, direct mode is set, and idle is high, so no clock would
* reach the synchroniser without the reset. Each flip-flop is set in both latches (net5 is Q,
* net2 its complement, net4 and net6 the master's pair).
.ic v(vddl_sw)={vdd}
.ic v(xlogic.xbusy.net5)={vdd} v(xlogic.xbusy.net2)=0 v(xlogic.xbusy.net4)={vdd} v(xlogic.xbusy.net6)=0
.ic v(xlogic.xcode_search_found.net5)={vdd} v(xlogic.xcode_search_found.net2)=0 v(xlogic.xcode_search_found.net4)={vdd} v(xlogic.xcode_search_found.net6)=0
.ic v(xlogic.xcode_search_finished.net5)={vdd} v(xlogic.xcode_search_finished.net2)=0 v(xlogic.xcode_search_finished.net4)={vdd} v(xlogic.xcode_search_finished.net6)=0
.ic v(xlogic.xcode_search_aligned.net5)={vdd} v(xlogic.xcode_search_aligned.net2)=0 v(xlogic.xcode_search_aligned.net4)={vdd} v(xlogic.xcode_search_aligned.net6)=0
.ic v(xlogic.xcode_search_trial.net5)={vdd} v(xlogic.xcode_search_trial.net2)=0 v(xlogic.xcode_search_trial.net4)={vdd} v(xlogic.xcode_search_trial.net6)=0
.ic v(xlogic.xhold.net5)={vdd} v(xlogic.xhold.net2)=0 v(xlogic.xhold.net4)={vdd} v(xlogic.xhold.net6)=0
.ic v(xlogic.xcode_search_result0.net5)={vdd} v(xlogic.xcode_search_result0.net2)=0 v(xlogic.xcode_search_result0.net4)={vdd} v(xlogic.xcode_search_result0.net6)=0
.ic v(xlogic.xcode_search_result1.net5)={vdd} v(xlogic.xcode_search_result1.net2)=0 v(xlogic.xcode_search_result1.net4)={vdd} v(xlogic.xcode_search_result1.net6)=0
.ic v(xlogic.xcode_search_result2.net5)={vdd} v(xlogic.xcode_search_result2.net2)=0 v(xlogic.xcode_search_result2.net4)={vdd} v(xlogic.xcode_search_result2.net6)=0
.ic v(xlogic.xcode_search_result3.net5)={vdd} v(xlogic.xcode_search_result3.net2)=0 v(xlogic.xcode_search_result3.net4)={vdd} v(xlogic.xcode_search_result3.net6)=0
.ic v(xlogic.xcode_search_trial_code0.net5)={vdd} v(xlogic.xcode_search_trial_code0.net2)=0 v(xlogic.xcode_search_trial_code0.net4)={vdd} v(xlogic.xcode_search_trial_code0.net6)=0
.ic v(xlogic.xcode_search_trial_code1.net5)={vdd} v(xlogic.xcode_search_trial_code1.net2)=0 v(xlogic.xcode_search_trial_code1.net4)={vdd} v(xlogic.xcode_search_trial_code1.net6)=0
.ic v(xlogic.xcode_search_trial_code2.net5)={vdd} v(xlogic.xcode_search_trial_code2.net2)=0 v(xlogic.xcode_search_trial_code2.net4)={vdd} v(xlogic.xcode_search_trial_code2.net6)=0
.ic v(xlogic.xcode_search_trial_code3.net5)={vdd} v(xlogic.xcode_search_trial_code3.net2)=0 v(xlogic.xcode_search_trial_code3.net4)={vdd} v(xlogic.xcode_search_trial_code3.net6)=0
.ic v(xlogic.xreset_sync0.net5)={vdd} v(xlogic.xreset_sync0.net2)=0 v(xlogic.xreset_sync0.net4)={vdd} v(xlogic.xreset_sync0.net6)=0
.ic v(xlogic.xcode_search_reset_n.net5)={vdd} v(xlogic.xcode_search_reset_n.net2)=0 v(xlogic.xcode_search_reset_n.net4)={vdd} v(xlogic.xcode_search_reset_n.net6)=0
.ic v(xlogic.xencoder_level.net5)={vdd} v(xlogic.xencoder_level.net2)=0 v(xlogic.xencoder_level.net4)={vdd} v(xlogic.xencoder_level.net6)=0
.ic v(xlogic.xencoder_first_half.net5)={vdd} v(xlogic.xencoder_first_half.net2)=0 v(xlogic.xencoder_first_half.net4)={vdd} v(xlogic.xencoder_first_half.net6)=0
.ic v(xlogic.xidle.net5)={vdd} v(xlogic.xidle.net2)=0 v(xlogic.xidle.net4)={vdd} v(xlogic.xidle.net6)=0
.ic v(xlogic.xdirect.qint)={vdd} v(xlogic.xdirect.qint_b)=0
* Every other flip-flop is guided to Q low. Without a guess for each, the operating point did not
* converge at ss_cold and fell back to one with the rail empty.
.nodeset v(xlogic.x388.net5)=0 v(xlogic.x388.net2)={vdd} v(xlogic.x388.net4)=0 v(xlogic.x388.net6)={vdd}
.nodeset v(xlogic.x389.net5)=0 v(xlogic.x389.net2)={vdd} v(xlogic.x389.net4)=0 v(xlogic.x389.net6)={vdd}
.nodeset v(xlogic.x390.net5)=0 v(xlogic.x390.net2)={vdd} v(xlogic.x390.net4)=0 v(xlogic.x390.net6)={vdd}
.nodeset v(xlogic.xcode_search_divider0.net5)=0 v(xlogic.xcode_search_divider0.net2)={vdd} v(xlogic.xcode_search_divider0.net4)=0 v(xlogic.xcode_search_divider0.net6)={vdd}
.nodeset v(xlogic.xcode_search_divider1.net5)=0 v(xlogic.xcode_search_divider1.net2)={vdd} v(xlogic.xcode_search_divider1.net4)=0 v(xlogic.xcode_search_divider1.net6)={vdd}
.nodeset v(xlogic.xcode_search_divider2.net5)=0 v(xlogic.xcode_search_divider2.net2)={vdd} v(xlogic.xcode_search_divider2.net4)=0 v(xlogic.xcode_search_divider2.net6)={vdd}
.nodeset v(xlogic.xcode_search_interval0.net5)=0 v(xlogic.xcode_search_interval0.net2)={vdd} v(xlogic.xcode_search_interval0.net4)=0 v(xlogic.xcode_search_interval0.net6)={vdd}
.nodeset v(xlogic.xcode_search_interval1.net5)=0 v(xlogic.xcode_search_interval1.net2)={vdd} v(xlogic.xcode_search_interval1.net4)=0 v(xlogic.xcode_search_interval1.net6)={vdd}
.nodeset v(xlogic.xcode_search_interval2.net5)=0 v(xlogic.xcode_search_interval2.net2)={vdd} v(xlogic.xcode_search_interval2.net4)=0 v(xlogic.xcode_search_interval2.net6)={vdd}
.nodeset v(xlogic.xcode_search_interval3.net5)=0 v(xlogic.xcode_search_interval3.net2)={vdd} v(xlogic.xcode_search_interval3.net4)=0 v(xlogic.xcode_search_interval3.net6)={vdd}
.nodeset v(xlogic.xcode_search_interval4.net5)=0 v(xlogic.xcode_search_interval4.net2)={vdd} v(xlogic.xcode_search_interval4.net4)=0 v(xlogic.xcode_search_interval4.net6)={vdd}
.nodeset v(xlogic.xcode_search_interval5.net5)=0 v(xlogic.xcode_search_interval5.net2)={vdd} v(xlogic.xcode_search_interval5.net4)=0 v(xlogic.xcode_search_interval5.net6)={vdd}
.nodeset v(xlogic.xcode_search_rises0.net5)=0 v(xlogic.xcode_search_rises0.net2)={vdd} v(xlogic.xcode_search_rises0.net4)=0 v(xlogic.xcode_search_rises0.net6)={vdd}
.nodeset v(xlogic.xcode_search_rises1.net5)=0 v(xlogic.xcode_search_rises1.net2)={vdd} v(xlogic.xcode_search_rises1.net4)=0 v(xlogic.xcode_search_rises1.net6)={vdd}
.nodeset v(xlogic.xcode_search_rises2.net5)=0 v(xlogic.xcode_search_rises2.net2)={vdd} v(xlogic.xcode_search_rises2.net4)=0 v(xlogic.xcode_search_rises2.net6)={vdd}
.nodeset v(xlogic.xcode_search_ticks0.net5)=0 v(xlogic.xcode_search_ticks0.net2)={vdd} v(xlogic.xcode_search_ticks0.net4)=0 v(xlogic.xcode_search_ticks0.net6)={vdd}
.nodeset v(xlogic.xcode_search_ticks1.net5)=0 v(xlogic.xcode_search_ticks1.net2)={vdd} v(xlogic.xcode_search_ticks1.net4)=0 v(xlogic.xcode_search_ticks1.net6)={vdd}
.nodeset v(xlogic.xcode_search_ticks2.net5)=0 v(xlogic.xcode_search_ticks2.net2)={vdd} v(xlogic.xcode_search_ticks2.net4)=0 v(xlogic.xcode_search_ticks2.net6)={vdd}
.nodeset v(xlogic.xcode_search_ticks3.net5)=0 v(xlogic.xcode_search_ticks3.net2)={vdd} v(xlogic.xcode_search_ticks3.net4)=0 v(xlogic.xcode_search_ticks3.net6)={vdd}
.nodeset v(xlogic.xcode_search_ticks4.net5)=0 v(xlogic.xcode_search_ticks4.net2)={vdd} v(xlogic.xcode_search_ticks4.net4)=0 v(xlogic.xcode_search_ticks4.net6)={vdd}
.nodeset v(xlogic.xcode_search_ticks5.net5)=0 v(xlogic.xcode_search_ticks5.net2)={vdd} v(xlogic.xcode_search_ticks5.net4)=0 v(xlogic.xcode_search_ticks5.net6)={vdd}
.nodeset v(xlogic.xcode_search_ticks6.net5)=0 v(xlogic.xcode_search_ticks6.net2)={vdd} v(xlogic.xcode_search_ticks6.net4)=0 v(xlogic.xcode_search_ticks6.net6)={vdd}
.nodeset v(xlogic.xcode_search_ticks7.net5)=0 v(xlogic.xcode_search_ticks7.net2)={vdd} v(xlogic.xcode_search_ticks7.net4)=0 v(xlogic.xcode_search_ticks7.net6)={vdd}

* STEP BOUNDS
* The rail's rise from zero stops ngspice with "timestep too small" near 0.42 V at steps of a few
* ns, and it passes at 0.2 ns. The 0.2 ns bound of tstep holds over each power-up, and
* nostepsizelimit lifts it in between, where nothing moves.
.tran 0.2n {tstop}

.csparam ten1 = {ten1}
.csparam ten2 = {ten2}
.csparam tcheck1 = {tcheck1}
.csparam tcheck2 = {tcheck2}
.csparam ramp1_end = {ten1 + tramp}
.csparam ramp2_start = {ten2 - 0.05u}
.csparam ramp2_end = {ten2 + tramp}
.csparam half = {vdd / 2}

.control
save v(vddl_sw) v(reset_b) v(line) v(code_used0) v(code_used1) v(code_used2) v(code_used3)
+ v(xlogic.xcode_search_found.net5) v(xlogic.xbusy.net5)
stop when time > $&ramp1_end
run
delete all
set nostepsizelimit
stop when time > $&ramp2_start
resume
delete all
unset nostepsizelimit
stop when time > $&ramp2_end
resume
delete all
set nostepsizelimit
resume

* WORST STATE REACHED
meas tran found_start find v(xlogic.xcode_search_found.net5) at=0
meas tran busy_start find v(xlogic.xbusy.net5) at=0
let state_set = (found_start gt half) * (busy_start gt half)

* POWER-UP CHECKS
meas tran release1 when v(reset_b)=$&half rise=1
meas tran release2 when v(reset_b)=$&half rise=2
let release_us = max(release1 - ten1, release2 - ten2) * 1e6
meas tran line1 find v(line) at=$&tcheck1
meas tran line2 find v(line) at=$&tcheck2
meas tran used1_0 find v(code_used0) at=$&tcheck1
meas tran used1_1 find v(code_used1) at=$&tcheck1
meas tran used1_2 find v(code_used2) at=$&tcheck1
meas tran used1_3 find v(code_used3) at=$&tcheck1
meas tran used2_0 find v(code_used0) at=$&tcheck2
meas tran used2_1 find v(code_used1) at=$&tcheck2
meas tran used2_2 find v(code_used2) at=$&tcheck2
meas tran used2_3 find v(code_used3) at=$&tcheck2
let code1 = (used1_0 gt half) + 2 * (used1_1 gt half) + 4 * (used1_2 gt half) + 8 * (used1_3 gt half)
let code2 = (used2_0 gt half) + 2 * (used2_1 gt half) + 4 * (used2_2 gt half) + 8 * (used2_3 gt half)
let code_errors = (code1 ne 5) + (code2 ne 10) + 10 * (state_set eq 0)
let line_high = (line1 gt half) + (line2 gt half)

if state_set eq 0
  echo "the flip-flops did not start in their worst states"
end
echo "release_us = $&release_us"
echo "code_errors = $&code_errors"
echo "line_high = $&line_high"
echo "code_first = $&code1"
echo "code_second = $&code2"
.endc
.end
