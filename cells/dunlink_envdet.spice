.subckt dunlink_envdet tank_p tank_n env ref ibias ready enh enhb vddh vss

* GATE BIAS
xmbias ibias ibias vss vss sg13_hv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ 0.67 uA/um, VGS 0.96 V, tt

* INPUT DIVIDERS
* The ground caps are a third of the planned 0.15 pF, because a follower gain near 0.7 left the
* 1 V step short of 50 mV. The gates then see 0.83 of each node.
xcin_p tank_p gate_p cap_cmim w=15.3u l=15.3u $ 0.35 pF
xcgnd_p gate_p vss cap_cmim w=5.8u l=5.8u $ 0.05 pF
xrb_p gate_p ibias vss rhigh w=0.5u l=170u b=0 $ 500 kohm
xcin_n tank_n gate_n cap_cmim w=15.3u l=15.3u
xcgnd_n gate_n vss cap_cmim w=5.8u l=5.8u
xrb_n gate_n ibias vss rhigh w=0.5u l=170u b=0

* PEAK DETECTOR
* The follower drains sit one diode below VDDH to keep the gate-drain voltage inside the hv
* rating at the negative gate peak of a 3 V tank.
xmsupply supply enhb vddh vddh sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ under 10 mV at the mean 1 uA
xmdrain drain drain supply supply sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 0.25 uA/um, VSG 0.74 V, tt
xcdrain drain vss cap_cmim w=18u l=18u $ 0.5 pF supplies the peak current
xmfol_p drain gate_p hold vss sg13_hv_nmos w=4u l=0.6u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 0.25 uA/um mean, gm/ID 21, tt
xmfol_n drain gate_n hold vss sg13_hv_nmos w=4u l=0.6u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xchold hold vss cap_cmim w=26u l=26u $ 1 pF
xmsink hold ibias vss vss sg13_hv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ 1 uA, copy of xmbias

* RIPPLE FILTER
xrfilt hold env vss rppd w=0.5u l=97.5u b=0 $ 50 kohm, 75 ns
xcfilt env vss cap_cmim w=31.6u l=31.6u $ 1.5 pF

* SLOW REFERENCE
xrslow env ref vss rppd w=0.5u l=2920u b=0 $ 1.5 Mohm
xcslow ref vss cap_cmim w=81.6u l=81.6u $ 10 pF

* POWER-DOWN PULLS
* The follower supply is opened as well, so that a carrier in power-down draws no current
* through the followers into the hold pull-down.
xmoff_bias ibias enhb vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ rated length, leakage only
xmoff_drain drain enhb vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmoff_hold hold enhb vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* HOLD SWITCH
* Until ready, env is shorted to hold as well, so the 11.5 pF of env and ref charges from the
* followers instead of through the filter resistor, which took over 5 us.
xmrdy_p readyb ready vddh vddh sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum at the rated lengths
xmrdy_n readyb ready vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmhold_n env readyb ref vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ under 100 kohm, 1 us with 10 pF
xmhold_p env ready ref vddh sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmbypass_n hold readyb env vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmbypass_p hold ready env vddh sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends dunlink_envdet
