* dunlink_bias loop gain, broken at the mirror gate

* SUPPLIES
vddl_src vddl_s 0 {vdd}
rvddl vddl_s vddl 10
vddh_src vddh_s 0 {vddh}
rvddh vddh_s vddh 10
ren vddl en 1k

* DEVICE UNDER TEST
* The inductor closes the loop for the operating point and opens it at the test frequencies.
xbias en ibdet ibboost ibcomp ready enh enhb lpo lpi vddl vddh 0 dunlink_bias
lbreak lpo lpi 1e9
cinject drive lpi 1
vdrive drive 0 dc 0 ac 1
cwire_ibdet ibdet 0 10f
cwire_ibboost ibboost 0 10f
cwire_ibcomp ibcomp 0 10f
cwire_ready ready 0 10f

* LOADS
* The tank nodes sit on the link load with no carrier.
rload_p tank_p 0 1089
rload_n tank_n 0 1089
vsdet ibdet ibias_det 0
xenvdet tank_p tank_n env ref ibias_det ibboost ready enh enhb 0 vddh 0 dunlink_envdet
vscomp ibias_comp ibcomp 0
xcomp env ref rx_data ibias_comp en enhb vddl vddh 0 dunlink_comp
cwire_env env 0 10f
cwire_ref ref 0 10f
cwire_rx rx_data 0 10f

* Steer the operating point to the running state, because the zero-current state is also a DC
* solution once kick has charged to VDDH.
.nodeset v(lpo)=0.7 v(lpi)=0.7

.control
save v(lpo) v(lpi) i(vsdet)
op
let idet_op = i(vsdet)
set idet_op = $&idet_op

ac dec 20 1 1g
let ratio = v(lpo) / v(lpi)
let gain = mag(ratio)
let phase = 180 / pi * cph(ratio)
let gain_low = 0
let phase_low = 0
let gain_peak = 0
meas ac gain_low find gain at=1k
meas ac phase_low find phase at=1k
meas ac gain_peak max gain

* The row holds the largest gain over the whole sweep, so a peak above 1 kHz cannot pass.
let loop_gain = gain_peak
if $idet_op < 0.5u or gain_low <= 0 or gain_peak < gain_low
  let loop_gain = 99
end
echo "loop_gain = $&loop_gain"
echo "loop_gain_1k = $&gain_low"
echo "loop_phase_deg = $&phase_low"
let idet_ua = $idet_op * 1e6
echo "ibdet_ua = $&idet_ua"
.endc

.end
