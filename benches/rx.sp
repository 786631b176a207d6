dunlink rx: receive-path current with a 2 V carrier at code 0
.include $ROOT/benches/link.inc

.param tank_amplitude = 2
.param k = 0.17
* Open-circuit source peak per volt of tank at k = 0.17, from the link equations (tools/link.py)
.param vsource = {0.3303 * tank_amplitude}
.param ten = 1u
* 54 carrier cycles, a whole number, after the receiver has settled
.param tavg = {54 / 13.56meg}
.param tstart = 16u
.param tstop = {tstart + tavg}

* READER
vreader drive 0 sin(0 {vsource} 13.56meg)

* SUPPLIES
* One pair of sources a block, so that each block's current is read apart. The blocks are wired
* as in the top cell, wire loads included, and a unit test holds the two alike.
vbias_h vddh_bias 0 {vddh}
vbias_l vddl_bias 0 {vdd}
venvdet_h vddh_envdet 0 {vddh}
vcomp_h vddh_comp 0 {vddh}
vcomp_l vddl_comp 0 {vdd}
vlsdrv_h vddh_lsdrv 0 {vddh}
vlsdrv_l vddl_lsdrv 0 {vdd}

* PINS
ven en_s 0 pwl(0 0 {ten} 0 {ten + 5n} {vdd})
ren en_s en 1k
rcode0 code0 0 1k
rcode1 code1 0 1k
rcode2 code2 0 1k
rcode3 code3 0 1k
rdata data 0 1k
crx rx_data 0 50f

* RECEIVE PATH
xbias en ibdet ibboost ibcomp ready enh enhb loop loop vddl_bias vddh_bias 0 dunlink_bias
xenvdet tank_p tank_n env ref ibdet ibboost ready enh enhb 0 vddh_envdet 0 dunlink_envdet
xcomp env ref rx_data ibcomp en enhb vddl_comp vddh_comp 0 dunlink_comp

* UPLINK
xdrv0 en data code0 g0 rail0 vddl_lsdrv vddh_lsdrv 0 dunlink_lsdrv
xdrv1 en data code1 g1 rail1 vddl_lsdrv vddh_lsdrv 0 dunlink_lsdrv
xdrv2 en data code2 g2 rail2 vddl_lsdrv vddh_lsdrv 0 dunlink_lsdrv
xdrv3 en data code3 g3 rail3 vddl_lsdrv vddh_lsdrv 0 dunlink_lsdrv
xline0 g0 0 cap_cmim w=16.3u l=16.3u
xline1 g1 0 cap_cmim w=15.3u l=15.3u
xline2 g2 0 cap_cmim w=13.2u l=13.2u
xline3 g3 0 cap_cmim w=6.8u l=6.8u
xbank tank_p tank_n g0 g1 g2 g3 0 dunlink_bank

* WIRE LOADS
cwire_tank_p tank_p 0 100f
cwire_tank_n tank_n 0 100f
cwire_env env 0 10f
cwire_ref ref 0 10f
cwire_ibdet ibdet 0 10f
cwire_ibboost ibboost 0 10f
cwire_ibcomp ibcomp 0 10f
cwire_ready ready 0 10f
cwire_rx rx_data 0 10f

.tran 2.5n {tstop} 0 2.5n

.csparam tstart = {tstart}
.csparam tstop = {tstop}

.control
save i(vbias_h) i(vbias_l) i(venvdet_h) i(vcomp_h) i(vcomp_l) i(vlsdrv_h) i(vlsdrv_l) v(tank_p) v(tank_n)
run

* BLOCK CURRENTS
let iddl = -(i(vbias_l) + i(vcomp_l) + i(vlsdrv_l))
let iddh = -(i(vbias_h) + i(venvdet_h) + i(vcomp_h) + i(vlsdrv_h))
let ibias = -(i(vbias_h) + i(vbias_l))
let ienvdet = -i(venvdet_h)
let icomp = -(i(vcomp_h) + i(vcomp_l))
let ilsdrv = -(i(vlsdrv_h) + i(vlsdrv_l))
meas tran iddl_avg avg iddl from=$&tstart to=$&tstop
meas tran iddh_avg avg iddh from=$&tstart to=$&tstop
meas tran bias_avg avg ibias from=$&tstart to=$&tstop
meas tran envdet_avg avg ienvdet from=$&tstart to=$&tstop
meas tran comp_avg avg icomp from=$&tstart to=$&tstop
meas tran lsdrv_avg avg ilsdrv from=$&tstart to=$&tstop
let tankd = v(tank_p) - v(tank_n)
meas tran tank_max max tankd from=$&tstart to=$&tstop

* FIGURES
let iddl_ua = iddl_avg * 1e6
let iddh_ua = iddh_avg * 1e6
let idd_ua = iddl_ua + iddh_ua
let bias_ua = bias_avg * 1e6
let envdet_ua = envdet_avg * 1e6
let comp_ua = comp_avg * 1e6
let lsdrv_ua = lsdrv_avg * 1e6
echo "tank_measured_vpk = $&tank_max"
echo "iddl_ua = $&iddl_ua"
echo "iddh_ua = $&iddh_ua"
echo "idd_ua = $&idd_ua"
echo "bias_ua = $&bias_ua"
echo "envdet_ua = $&envdet_ua"
echo "comp_ua = $&comp_ua"
echo "lsdrv_ua = $&lsdrv_ua"
.endc
.end
