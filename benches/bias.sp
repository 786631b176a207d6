* dunlink_bias settling from enable, the reference alone

.param ten=1u

* SUPPLIES
vddl_src vddl_s 0 {vdd}
rvddl vddl_s vddl 10
vddh_src vddh_s 0 {vddh}
rvddh vddh_s vddh 10
* en is a VDDL-domain input, as the top drives it
ven en_s 0 pwl(0 0 {ten} 0 {ten+10n} {vdd})
ren en_s en 1k

* DEVICE UNDER TEST
xbias en ibdet ibboost ibcomp ready enh enhb loop loop vddl vddh 0 dunlink_bias
cwire_ready ready 0 10f
cwire_enh enh 0 10f
cwire_enhb enhb 0 10f

* FIXED LOADS
* Held at the gate voltages of the detector's and comparator's mirror inputs at tt.
vsdet ibdet det_level 0
vsboost ibboost det_level 0
vdet det_level 0 0.96
vscomp comp_level ibcomp 0
vcomp vddh comp_level 0.94

.control
save i(vsdet) i(vsboost) i(vscomp)
tran 10n 20u 0 20n
let idet_final = 0
let icomp_final = 0
let iboost_final = 0
meas tran idet_final avg i(vsdet) from=16u to=20u
meas tran icomp_final avg i(vscomp) from=16u to=20u
meas tran iboost_final avg i(vsboost) from=16u to=20u

* SETTLING
let error_det = abs(i(vsdet) / idet_final - 1)
let error_comp = abs(i(vscomp) / icomp_final - 1)
let settle_det = 0
let settle_comp = 0
meas tran settle_det when error_det=0.02 cross=last
meas tran settle_comp when error_comp=0.02 cross=last

* FIGURES
let settle_us = (max(settle_det, settle_comp) - 1u) * 1e6
if idet_final < 0.1u or icomp_final < 0.1u or settle_det <= 1u or settle_comp <= 1u
  let settle_us = 99
end
let idet_ua = idet_final * 1e6
let icomp_ua = icomp_final * 1e6
echo "settle_us = $&settle_us"
echo "ibdet_ua = $&idet_ua"
echo "ibcomp_ua = $&icomp_ua"
let iboost_ua = iboost_final * 1e6
echo "ibboost_ua = $&iboost_ua"
.endc

.end
