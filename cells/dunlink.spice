.subckt dunlink tank_p tank_n vddl vddh vss en code0 code1 code2 code3 data rx_data

* RECEIVE PATH
xbias en ibdet ibboost ibcomp ready enh enhb loop loop vddl vddh vss dunlink_bias
xenvdet tank_p tank_n env ref ibdet ibboost ready enh enhb vss vddh vss dunlink_envdet
xcomp env ref rx_data ibcomp en enhb vddl vddh vss dunlink_comp

* UPLINK
* Each gate line carries a cap_cmim beside its driver that brings it to about 0.45 pF with the
* bit's switches. The driver rails are brought out for benches only and left open here.
xdrv0 en data code0 g0 rail0 vddl vddh vss dunlink_lsdrv
xdrv1 en data code1 g1 rail1 vddl vddh vss dunlink_lsdrv
xdrv2 en data code2 g2 rail2 vddl vddh vss dunlink_lsdrv
xdrv3 en data code3 g3 rail3 vddl vddh vss dunlink_lsdrv
xline0 g0 vss cap_cmim w=16.3u l=16.3u
xline1 g1 vss cap_cmim w=15.3u l=15.3u
xline2 g2 vss cap_cmim w=13.2u l=13.2u
xline3 g3 vss cap_cmim w=6.8u l=6.8u
xbank tank_p tank_n g0 g1 g2 g3 vss dunlink_bank

* WIRE LOADS
* Estimates for what is not drawn yet: tank feeds 100 fF a side, the rest 10 fF. The gate lines
* are drawn with the bank and come with its extraction.
cwire_tank_p tank_p vss 100f
cwire_tank_n tank_n vss 100f
cwire_env env vss 10f
cwire_ref ref vss 10f
cwire_ibdet ibdet vss 10f
cwire_ibboost ibboost vss 10f
cwire_ibcomp ibcomp vss 10f
cwire_ready ready vss 10f
cwire_rx rx_data vss 10f
.ends dunlink
