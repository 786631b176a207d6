* dunlink_bias start-up against a slow VDDH ramp

.param tramp=100u ten=1u

* SUPPLIES
vddl_src vddl_s 0 {vdd}
rvddl vddl_s vddl 10
vddh_src vddh_s 0 pwl(0 0 {tramp} {vddh})
rvddh vddh_s vddh 10
ven en_s 0 pwl(0 0 {ten} 0 {ten+10n} {vdd})
ren en_s en 1k

* DEVICE UNDER TEST
vsbias vddh vddh_bias 0
xbias en ibdet ibboost ibcomp ready enh enhb loop loop vddl vddh_bias 0 dunlink_bias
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

.control
save i(vsdet) i(vscomp) v(ready) i(vsbias)

* SLOW RAMP
tran 10n 130u 0 50n
let idet_slow = 0
let icomp_slow = 0
meas tran idet_slow avg i(vsdet) from=120u to=130u
meas tran icomp_slow avg i(vscomp) from=120u to=130u
set idet_slow = $&idet_slow
set icomp_slow = $&icomp_slow

* FAST ENABLE
alterparam tramp=1u
alterparam ten=5u
reset
tran 10n 30u 0 20n
let idet_fast = 0
let icomp_fast = 0
let ready_at = 0
meas tran idet_fast avg i(vsdet) from=25u to=30u
meas tran icomp_fast avg i(vscomp) from=25u to=30u
meas tran ready_at when v(ready)=1.65 rise=1
let idd_on = 0
let idd_off = 0
meas tran idd_off avg i(vsbias) from=3u to=5u
meas tran idd_on avg i(vsbias) from=25u to=30u

* SETTLING
let error = abs(i(vsdet) / idet_fast - 1)
let error_comp = abs(i(vscomp) / icomp_fast - 1)
let settle_det = 0
let settle_comp = 0
meas tran settle_det when error=0.02 cross=last
meas tran settle_comp when error_comp=0.02 cross=last

* FIGURES
let ratio_det = $idet_slow / idet_fast
let ratio_comp = $icomp_slow / icomp_fast
let ratio = ratio_det
if abs(ratio_comp - 1) > abs(ratio_det - 1)
  let ratio = ratio_comp
end
if $idet_slow <= 0 or $icomp_slow <= 0 or idet_fast <= 0 or icomp_fast <= 0
  let ratio = -1
end
let settle_us = (max(settle_det, settle_comp) - 5u) * 1e6
let ready_us = (ready_at - 5u) * 1e6
if settle_det <= 5u or settle_comp <= 5u or ready_at <= 5u
  let settle_us = -1
  let ready_us = -1
end
let idet_ua = idet_fast * 1e6
let icomp_ua = icomp_fast * 1e6
let iddh_on_ua = idd_on * 1e6
let iddh_off_na = idd_off * 1e9
echo "iref_ratio = $&ratio"
echo "settle_us = $&settle_us"
echo "ready_us = $&ready_us"
echo "ibdet_ua = $&idet_ua"
echo "ibcomp_ua = $&icomp_ua"
echo "iddh_on_ua = $&iddh_on_ua"
echo "iddh_off_na = $&iddh_off_na"
.endc

.end
