dunlink startup: enable to a settled reference and a resolving receiver
* The receive path of the top, wired with sense sources in its bias lines. From before en the 1 V
* carrier idles for 0.5 us, dips by 20% for 0.5 us, idles again and rises by 20%, over and over, so
* the comparator must resolve a step of the real envelope in both polarities about its idle level.
* The run is repeated 20 times with the keying shifted by 0.1 us, so that across the runs an
* excursion of either polarity starts every 0.1 us. benches/startup.py takes the enable time from
* all of them and expects exactly these shifts.

.param tank_vpk = 1
.param ten = 1u
.param tphase = 0
* The run ends 6 us after en, which still reads an enable time of up to 5.5 us. Ended there, the
* runs of 8 us gave the same enable time at tt, ss_cold and ff_hot.
.param tstop = {ten + 6u}

* TANK
vdip dip 0 pulse(0 0.2 {tphase + 0.5u} 10n 10n 490n 2u)
vrise rise 0 pulse(0 0.2 {tphase + 1.5u} 10n 10n 490n 2u)
bmod mod 0 v = 1 - v(dip) + v(rise)
btank_p src_p 0 v = {tank_vpk / 2} * v(mod) * sin(2 * pi * 13.56meg * time)
btank_n src_n 0 v = {-tank_vpk / 2} * v(mod) * sin(2 * pi * 13.56meg * time)
rtank_p src_p tank_p 100
rtank_n src_n tank_n 100
rload_p tank_p 0 1089
rload_n tank_n 0 1089

* SUPPLIES
vsupl vddl 0 {vdd}
vsuph vddh 0 {vddh}

* RECEIVE PATH
ven en_s 0 pwl(0 0 {ten} 0 {ten + 5n} {vdd})
ren en_s en 1k
xbias en ibdet_s ibboost ibcomp_s ready enh enhb loop loop vddl vddh 0 dunlink_bias
vsense_det ibdet_s ibdet 0
vsense_comp ibcomp ibcomp_s 0
xenvdet tank_p tank_n env ref ibdet ibboost ready enh enhb 0 vddh 0 dunlink_envdet
xcomp env ref rx ibcomp en enhb vddl vddh 0 dunlink_comp
crx rx 0 50f

* With the receive blocks extracted, the Sparse solver stopped at the first time point at ss, 85 C
* and low supplies. KLU runs it, and on that point it put every rx edge of the first phase within
* 0.5 ns of a run with Sparse and a 1 Tohm shunt on every node.
.options klu

.tran 2.5n {tstop} 0 2.5n

.control
save v(mod) v(rx) i(vsense_comp)
set wr_singlescale
set wr_vecnames

* PHASES
* Every plot is destroyed before a run, so a run that fails leaves no vectors behind to be
* written under the next file name.
let phase = 0
repeat 20
  let shift = const.phase * 0.1u
  alterparam tphase = $&shift
  destroy all
  reset
  run
  let iref = i(vsense_comp)
  let rx = v(rx)
  let mod = v(mod)
  wrdata startup_{$&const.phase}.txt iref rx mod
  let const.phase = const.phase + 1
end
.endc
.end
